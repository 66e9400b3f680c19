* ramp: supply switched on in 10 ns through 10 ohm, kit rail clamp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
vsupply src 0 pwl(0 0 10n {vdd})
rsupply src vdd 10
vsense vdd vclamp 0
* ogc_lvc has no device in the kit's netlist or layout, and the kit's power pads leave it open
xdut vclamp ogc 0 sky130_fd_io__top_lvclamp

.option num_threads=1
.control
save i(vsense) v(vdd) v(xdut.g_nclamp_lvc1) v(xdut.g_pdpre_lvc1)
tran 2n 20u
wrdata ramp.txt i(vsense) v(xdut.g_nclamp_lvc1) v(xdut.g_pdpre_lvc1) v(vdd)
.endc
.end
