* step: 300 mV rail step with a 1 ns edge on a settled supply, kit rail clamp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
* powered up in 20 us and left to settle, so the step at 60 us starts from standby
vsupply src 0 pwl(0 0 20u {vdd} 60u {vdd} 60.001u {vdd+0.3})
rsupply src vdd 1
crail vdd 0 200p
vsense vdd vclamp 0
* ogc_lvc has no device in the kit's netlist or layout, and the kit's power pads leave it open
xdut vclamp ogc 0 sky130_fd_io__top_lvclamp

.option num_threads=1
.control
save i(vsense) v(xdut.g_nclamp_lvc1) v(vdd)
tran 5n 80u
wrdata step.txt i(vsense) v(xdut.g_nclamp_lvc1) v(vdd)
.endc
.end
