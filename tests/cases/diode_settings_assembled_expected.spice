* written for tests/test_diode_settings.py, in the form Magic's flat netlist of an assembled cell takes after signoff extract
.subckt papwell_clamp VDD VSS
X0 VDD xdetector_timer VSS sky130_fd_pr__res_xhigh_po_0p35 l=239.99
X1 VSS xdetector_timer sky130_fd_pr__diode_pd2nw_05v5 perim=0 area=1800 rs_int=600
X2 xdetector_drive GATE sky130_fd_pr__diode_pw2nd_05v5 perim=0 area=250 rs_int=981
X3 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.15
X4 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=0 area=153.7 rs_int=981
X5 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=0 area=153.7 rs_int=981
Cw0 GATE VSS 1.2e-13
.ends papwell_clamp
