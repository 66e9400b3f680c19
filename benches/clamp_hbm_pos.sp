* clamp_hbm_pos: +2 kV human-body-model pulse into the rail of the assembled cell
* the 100 pF charged to 2 kV is its equivalent, an uncharged 100 pF behind a 2 kV step
vhbm src 0 pwl(0 0 10n 2k)
chbm src hbm 100p
rhbm hbm vdd 1.5k
crail vdd 0 200p
vsense vdd vclamp 0

* the extraction is one netlist with capacitance only, so the BigFET's counted straps and cuts stand
* at the ports. the detector then sees the rail behind them too, at most 31 mV low at 1.3 A
rvdd vclamp cell_vdd sky130_fd_pr__res_generic_m4 w=1 l=0.52
rvss 0 cell_vss sky130_fd_pr__res_generic_m4 w=1 l=0.52
xdut cell_vdd cell_vss papwell_clamp

.option num_threads=1
.control
save v(vdd) v(xdut.gate) i(vsense)
tran 0.1n 1u
wrdata hbm_pos.txt v(vdd) v(xdut.gate) i(vsense)
.endc
.end
