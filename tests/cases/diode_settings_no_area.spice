* written for tests/test_diode_settings.py: a diode line without its area
.subckt papwell_detector VDD GATE VSS
X3 drive GATE sky130_fd_pr__diode_pw2nd_05v5 perim=90
.ends papwell_detector
