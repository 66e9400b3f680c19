* papwell_clamp
.subckt papwell_clamp VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet bigfet_vdd GATE bigfet_vss papwell_bigfet
xrdiode rdiode_vdd rdiode_vss papwell_rdiode

* stress path
* the extraction carries capacitance only, so each cell's counted straps and cuts, from its
* port straps to its farthest finger or stripe, stand here as kit metal 4 of 0.046 ohm/sq
rbigfet_vdd VDD bigfet_vdd sky130_fd_pr__res_generic_m4 w=1 l=0.52
rbigfet_vss VSS bigfet_vss sky130_fd_pr__res_generic_m4 w=1 l=0.52
rrdiode_vdd VDD rdiode_vdd sky130_fd_pr__res_generic_m4 w=1 l=1.254
rrdiode_vss VSS rdiode_vss sky130_fd_pr__res_generic_m4 w=1 l=4.153

* wire loads
* gate route, about 200 um of metal 2 from the detector to the array's gate pin
cgate GATE VSS 40f
.ends
