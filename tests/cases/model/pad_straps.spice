* papwell_pad with its bus and straps in other case, order and layout
.subckt papwell_pad PAD VDD VSS
xclamp CLAMP_VDD clamp_vss papwell_clamp_leaves
xdiodes diodes_pad diodes_vdd diodes_vss papwell_paddiodes

* pad cell straps
RDIODES_VSS diodes_vss vss sky130_fd_pr__res_generic_m4 w=1 l=2.717
rdiodes_pad pad DIODES_PAD sky130_fd_pr__res_generic_m3
+ l=1.2 w=2
rdiodes_vdd VDD diodes_vdd sky130_fd_pr__res_generic_m4 w=1 l=1.522 ; metal 4 on this side

* bus
rbus_vss clamp_vss VSS sky130_fd_pr__res_generic_m4 w=1 l=5.4e0
rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m5 w=4 l=20
.ends
