* drawn sidewalls of papwell_paddiodes, written by layout/diode_settings.py from Magic's netlist
.subckt papwell_paddiodes_sidewalls PAD VDD VSS
X0 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=0.001 perim=160.6 rs_int=0
X1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=0.001 perim=160.6 rs_int=0
X2 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=0.001 perim=157.3 rs_int=0
.ends papwell_paddiodes_sidewalls
