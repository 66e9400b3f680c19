* powerup: 20 us supply ramp through 10 ohm, kit rail clamp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
vsupply src 0 pwl(0 0 20u {vdd})
rsupply src vdd 10
crail vdd 0 200p
vsense vdd vclamp 0
* ogc_lvc has no device in the kit's netlist or layout, and the kit's power pads leave it open
xdut vclamp ogc 0 sky130_fd_io__top_lvclamp

.option num_threads=1
.control
save i(vsense) v(xdut.g_nclamp_lvc1) v(vdd)
tran 10n 60u
wrdata powerup.txt i(vsense) v(xdut.g_nclamp_lvc1) v(vdd)
.endc
.end
