papwell parasitics: D_P drawn as p+ in an n-well, the kit's vertical pnp
.include benches/parasitics/ss_cold.spice

.include build/xschem/papwell_bigfet.spice
.include build/xschem/papwell_rdiode.spice
.include benches/papwell_clamp_leaves.spice
.include papwell_detector_cut.spice

* no deep n-well in this construction, so its diode is shorted out
.subckt papwell_dp drive gate dnw vdd vss
xq vss gate drive sky130_fd_pr__pnp_05v5_W3p40L3p40 m=43
vnone dnw vss 0
.ends

vsupply src 0 pwl(0 0 10n {vdd})
rsupply src vdd 10
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

.option num_threads=1
.control
save i(vsense) v(vdd) v(xdut.gate) v(xdut.xdetector.drive)
tran 2n 20u
wrdata pnp.txt i(vsense) v(xdut.gate) v(xdut.xdetector.drive) v(vdd)
.endc
.end
