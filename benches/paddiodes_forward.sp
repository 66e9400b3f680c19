* paddiodes_forward: forward drop of each pad diode at the 1.3 A peak of a 2 kV pulse
* D_UP carries the current from PAD into VDD and D_DN from VSS into PAD, each in its own copy of the cell
iup 0 up_pad pwl(0 0 10n 1.3 200n 1.3)
xup up_cell_pad up_cell_vdd 0 papwell_paddiodes
idn 0 dn_vss pwl(0 0 10n 1.3 200n 1.3)
xdn dn_cell_pad 0 dn_cell_vss papwell_paddiodes

* the extraction has no resistance, so the counted straps and contacts of each net, from its metal 4
* port strap to the farthest stripe's or column's contacts (layout/papwell_paddiodes.tcl), stand here in
* series as kit metal 4 of 0.046 ohm/sq at 30 C: PAD 0.0735 ohm on D_UP's side and 0.0522 ohm on
* D_DN's, VDD 0.0677 ohm, VSS 0.0830 ohm
rpad_up up_pad up_cell_pad sky130_fd_pr__res_generic_m4 w=1 l=1.598
rvdd up_cell_vdd 0 sky130_fd_pr__res_generic_m4 w=1 l=1.472
rvss dn_vss dn_cell_vss sky130_fd_pr__res_generic_m4 w=1 l=1.804
rpad_dn dn_cell_pad 0 sky130_fd_pr__res_generic_m4 w=1 l=1.135

.option num_threads=1
.control
save v(up_pad) v(dn_vss)
tran 0.1n 200n
meas tran vup_v avg v(up_pad) from=100n to=200n
meas tran vdn_v avg v(dn_vss) from=100n to=200n
let vforward_v = (vup_v + vdn_v + abs(vup_v - vdn_v)) / 2
print vforward_v
wrdata paddiodes_forward.txt v(up_pad) v(dn_vss)
.endc
.end
