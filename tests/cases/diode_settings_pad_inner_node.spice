* written for tests/test_diode_settings.py: a diode on a net that is no port of the cell
.subckt papwell_paddiodes PAD VDD VSS
X0 PAD a_1_2# sky130_fd_pr__diode_pd2nw_05v5 perim=160.6 area=350
X1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=157.3 area=400
.ends papwell_paddiodes
