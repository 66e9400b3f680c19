* papwell_clamp_leaves with its loads in other units and case
.subckt papwell_clamp_leaves VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet VDD GATE VSS papwell_bigfet
xrdiode VDD VSS papwell_rdiode
Cgate vss gate 0.055p
cRail VDD VSS 1.2e-13
cdrain VDD GATE 2f
.ends
