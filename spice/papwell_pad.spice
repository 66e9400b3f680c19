* papwell_pad
.subckt papwell_pad PAD VDD VSS
xclamp clamp_vdd clamp_vss papwell_clamp
xdiodes diodes_pad diodes_vdd diodes_vss papwell_paddiodes

* pad-ring bus, the estimate for a clamp every few pads: 0.25 ohm a rail as kit metal 4 of 0.046 ohm/sq
rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 l=5.435
rbus_vss VSS clamp_vss sky130_fd_pr__res_generic_m4 w=1 l=5.435

* stress path of the pad cell
* estimates until the cell is drawn and counted: PAD 0.08 ohm, VDD 0.07 ohm, VSS 0.125 ohm
rdiodes_pad PAD diodes_pad sky130_fd_pr__res_generic_m4 w=1 l=1.739
rdiodes_vdd VDD diodes_vdd sky130_fd_pr__res_generic_m4 w=1 l=1.522
rdiodes_vss VSS diodes_vss sky130_fd_pr__res_generic_m4 w=1 l=2.717
.ends
