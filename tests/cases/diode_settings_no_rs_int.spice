* written for tests/test_diode_settings.py: a schematic diode without rs_int
.subckt papwell_detector VDD GATE VSS
XD1 VSS TIMER sky130_fd_pr__diode_pd2nw_05v5 area=1800 perim=0
XD2 DRIVE GATE sky130_fd_pr__diode_pw2nd_05v5 area=500 perim=0 rs_int=981
.ends
