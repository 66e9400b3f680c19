* written for tests/test_diode_settings.py, in the form Magic's netlist of the pad diodes takes
.subckt papwell_paddiodes PAD VDD VSS
X0 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 perim=160.6 area=350
X1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 perim=160.6 area=350
X2 VSS PAD sky130_fd_pr__diode_pw2nd_05v5
+ perim=157.3 area=400
Cw0 PAD VSS 3.1e-14
Cw1 VDD VSS 1.2e-13
.ends papwell_paddiodes
