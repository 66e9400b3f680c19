* papwell_clamp_leaves without its rail straps
.subckt papwell_clamp_leaves VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet VDD GATE VSS papwell_bigfet
xrdiode VDD VSS papwell_rdiode
cgate GATE VSS 40f
.ends
