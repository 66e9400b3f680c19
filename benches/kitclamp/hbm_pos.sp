* hbm_pos: +2 kV human-body-model pulse into the rail, kit rail clamp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
* the 100 pF charged to 2 kV is its equivalent, an uncharged 100 pF behind a 2 kV step
vhbm src 0 pwl(0 0 10n 2k)
chbm src hbm 100p
rhbm hbm vdd 1.5k
crail vdd 0 200p
vsense vdd vclamp 0
* ogc_lvc has no device in the kit's netlist or layout, and the kit's power pads leave it open
xdut vclamp ogc 0 sky130_fd_io__top_lvclamp

.option num_threads=1
.control
save v(vdd) v(xdut.g_nclamp_lvc1) i(vsense)
tran 0.1n 1u
wrdata hbm_pos.txt v(vdd) v(xdut.g_nclamp_lvc1) i(vsense)
.endc
.end
