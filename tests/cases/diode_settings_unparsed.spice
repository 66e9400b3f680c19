* written for tests/test_diode_settings.py: a diode line with a third node
.subckt papwell_detector VDD GATE VSS
X2 VSS timer VDD sky130_fd_pr__diode_pd2nw_05v5 perim=170 area=1800
.ends papwell_detector
