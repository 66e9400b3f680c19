* papwell_clamp_leaves without the strap on the reverse diode's anode
.subckt papwell_clamp_leaves VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet drain_pin GATE source_pin papwell_bigfet
xrdiode cathode_pin anode_pin papwell_rdiode

* straps
RBIG_D vdd DRAIN_PIN sky130_fd_pr__res_generic_m4 l=2.48 w=1
rbig_s source_pin VSS sky130_fd_pr__res_generic_m4
+ w=2 l=5.4
rdr_k VDD cathode_pin sky130_fd_pr__res_generic_m3 w=1 l=1.63 ; metal 3 on this side


cgate GATE VSS 40f
.ends
