* written for tests/test_diode_settings.py: a diode model that the schematic does not use
.subckt papwell_detector VDD GATE VSS
X2 VSS timer sky130_fd_pr__diode_pd2nw_05v5 perim=170 area=1800
X3 drive GATE sky130_fd_pr__diode_pw2nd_05v5_lvt perim=90 area=500
.ends papwell_detector
