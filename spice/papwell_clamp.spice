* papwell_clamp
.subckt papwell_clamp VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet VDD GATE VSS papwell_bigfet
xrdiode VDD VSS papwell_rdiode

* wire loads
* gate route, about 200 um of metal 2 from the detector to the array's gate pin
cgate GATE VSS 40f
.ends
