* papwell_clamp_leaves with the BigFET's drain on VDD and no strap
.subckt papwell_clamp_leaves VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet VDD GATE bigfet_vss papwell_bigfet
xrdiode rdiode_vdd rdiode_vss papwell_rdiode
rbigfet_vss VSS bigfet_vss sky130_fd_pr__res_generic_m4 w=1 l=2.70
rrdiode_vdd VDD rdiode_vdd sky130_fd_pr__res_generic_m4 w=1 l=1.63
rrdiode_vss VSS rdiode_vss sky130_fd_pr__res_generic_m4 w=1 l=10.2
cgate GATE VSS 40f
.ends
