papwell parasitics: D_P as drawn, n+ in an isolated p-well
.include benches/parasitics/ss_cold.spice

.include build/xschem/papwell_bigfet.spice
.include build/xschem/papwell_rdiode.spice
.include benches/papwell_clamp_leaves.spice
.include build/xschem/papwell_detector.spice

vsupply src 0 pwl(0 0 10n {vdd})
rsupply src vdd 10
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

.option num_threads=1
.control
save i(vsense) v(vdd) v(xdut.gate) v(xdut.xdetector.drive)
tran 2n 20u
wrdata designed.txt i(vsense) v(xdut.gate) v(xdut.xdetector.drive) v(vdd)
.endc
.end
