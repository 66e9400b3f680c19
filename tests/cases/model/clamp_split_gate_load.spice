* papwell_clamp_leaves with the gate route in two parts
.subckt papwell_clamp_leaves VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet VDD GATE VSS papwell_bigfet
xrdiode VDD VSS papwell_rdiode
cgate_near GATE VSS 25f
cgate_far GATE VSS 15f
crail VDD VSS 100f
.ends
