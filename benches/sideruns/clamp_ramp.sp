* clamp_ramp: supply switched on in 10 ns through 10 ohm, on the assembled cell
vsupply src 0 pwl(0 0 10n {vdd})
rsupply src vdd 10
vsense vdd vclamp 0

* the BigFET's counted straps and cuts at the ports, as in clamp_hbm_pos
rvdd vclamp cell_vdd sky130_fd_pr__res_generic_m4 w=1 l=0.52
rvss 0 cell_vss sky130_fd_pr__res_generic_m4 w=1 l=0.52
xdut cell_vdd cell_vss papwell_clamp

.option num_threads=1
.control
save i(vsense) v(vdd) v(xdut.gate) v(xdut.xdetector_timer) v(xdut.xdetector_drive)
tran 2n 20u
wrdata ramp.txt i(vsense) v(xdut.gate) v(xdut.xdetector_timer) v(xdut.xdetector_drive) v(vdd)
.endc
.end
