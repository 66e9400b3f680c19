* written for tests/test_diode_settings.py: two pw2nd instances with different rs_int
.subckt papwell_detector VDD GATE VSS
XD1 VSS TIMER sky130_fd_pr__diode_pd2nw_05v5 area=1800 perim=0 rs_int=600
XD2 DRIVE GATE sky130_fd_pr__diode_pw2nd_05v5 area=250 perim=0 rs_int=981
XD3 DRIVE GATE sky130_fd_pr__diode_pw2nd_05v5 area=250 perim=0 rs_int=1962
.ends
