* papwell_rdiode, extracted by the project
* papwell_rdiode
.subckt papwell_rdiode VDD VSS
.ends
* papwell_bigfet, extracted by Magic
* papwell_bigfet
