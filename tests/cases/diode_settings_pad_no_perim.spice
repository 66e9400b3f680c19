* written for tests/test_diode_settings.py: a drawn diode whose line lost its perimeter
.subckt papwell_paddiodes PAD VDD VSS
X0 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 perim=160.6 area=350
X1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=400
.ends papwell_paddiodes
