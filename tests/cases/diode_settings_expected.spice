* written for tests/test_diode_settings.py, in the form Magic's netlist takes after signoff extract
.subckt papwell_detector VDD GATE VSS
X0 VDD timer VSS sky130_fd_pr__res_xhigh_po_0p35 l=239.99
X1 VDD timer drive VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.25
X2 VSS timer sky130_fd_pr__diode_pd2nw_05v5 perim=0 area=1800 rs_int=600
X3 drive GATE sky130_fd_pr__diode_pw2nd_05v5 perim=0 area=250 rs_int=981
X4 drive GATE sky130_fd_pr__diode_pw2nd_05v5 perim=0 area=250 rs_int=981
X5 GATE VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=7
Cw0 GATE drive 8.28036e-15
Cw1 VSS timer 2.5672e-13
.ends papwell_detector
