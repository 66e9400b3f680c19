* The cells of bench pad_bus_ps
* papwell_detector, extracted by the project
* papwell_detector
.subckt papwell_detector VDD GATE VSS
X0 VDD TIMER VSS sky130_fd_pr__res_xhigh_po_0p35 l=59.99
C0 TIMER VSS 2.1e-13
.ends papwell_detector

* papwell_bigfet, extracted by Magic
.subckt papwell_bigfet VDD GATE VSS
X0 VSS GATE VDD VSS sky130_fd_pr__nfet_01v8 ad=3.3 pd=20.33 as=3.3 ps=20.33 w=20 l=0.15
.ends papwell_bigfet

* papwell_rdiode, extracted by the project
* papwell_rdiode
.subckt papwell_rdiode VDD VSS
X0 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=0 area=120 rs_int=981
.ends papwell_rdiode

* papwell_paddiodes
.subckt papwell_paddiodes PAD VDD VSS
XD1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=1400 perim=0 rs_int=600
.ends
