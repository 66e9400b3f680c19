* papwell_clamp_leaves without its gate route
.subckt papwell_clamp_leaves VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet VDD GATE VSS papwell_bigfet
xrdiode VDD VSS papwell_rdiode
crail VDD VSS 100f
.ends
