* papwell_pad
.subckt papwell_pad PAD VDD VSS
xclamp clamp_vdd clamp_vss papwell_clamp_leaves
xdiodes diodes_pad diodes_vdd diodes_vss papwell_paddiodes

* pad-ring bus, the estimate for a clamp every few pads: 0.25 ohm a rail as kit metal 4 of 0.046 ohm/sq
rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 l=5.435
rbus_vss VSS clamp_vss sky130_fd_pr__res_generic_m4 w=1 l=5.435

* stress path of the pad cell: the drawn cell's straps and contacts, counted from each metal 4 port
* strap to the farthest stripe's or column's contacts (layout/papwell_paddiodes.tcl). PAD carries
* D_UP's side, the larger: PAD 0.0735 ohm, VDD 0.0677 ohm, VSS 0.0830 ohm
rdiodes_pad PAD diodes_pad sky130_fd_pr__res_generic_m4 w=1 l=1.598
rdiodes_vdd VDD diodes_vdd sky130_fd_pr__res_generic_m4 w=1 l=1.472
rdiodes_vss VSS diodes_vss sky130_fd_pr__res_generic_m4 w=1 l=1.804
.ends
