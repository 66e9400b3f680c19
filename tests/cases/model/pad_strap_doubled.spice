* papwell_pad with its VSS bus twice
.subckt papwell_pad PAD VDD VSS
xclamp clamp_vdd clamp_vss papwell_clamp_leaves
xdiodes diodes_pad diodes_vdd diodes_vss papwell_paddiodes
rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 l=5.435
rbus_vss VSS clamp_vss sky130_fd_pr__res_generic_m4 w=1 l=5.435
rdiodes_pad PAD diodes_pad sky130_fd_pr__res_generic_m4 w=1 l=1.739
rdiodes_vdd VDD diodes_vdd sky130_fd_pr__res_generic_m4 w=1 l=1.522
rdiodes_vss VSS diodes_vss sky130_fd_pr__res_generic_m4 w=1 l=2.717
rbus_vss2 clamp_vss VSS sky130_fd_pr__res_generic_m4 w=1 l=5.435
.ends
