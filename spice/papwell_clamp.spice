* papwell_clamp
.subckt papwell_clamp VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet VDD GATE VSS papwell_bigfet
xrdiode VDD VSS papwell_rdiode
.ends
