* The cells of bench powerup_ramp
* papwell_detector
.subckt papwell_detector VDD GATE VSS
XR_T VDD TIMER sky130_fd_pr__res_xhigh_po_0p35 l=60
.ends papwell_detector

* papwell_bigfet
.subckt papwell_bigfet VDD GATE VSS
XM1 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=50
.ends papwell_bigfet

* papwell_rdiode
.subckt papwell_rdiode VDD VSS
XD1 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=0 area=120 rs_int=981
.ends papwell_rdiode
