* ramp: supply switched on in 10 ns through 10 ohm
.include benches/papwell_clamp_leaves.spice
vsupply src 0 pwl(0 0 10n {vdd})
rsupply src vdd 10
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

.option num_threads=1
.control
save i(vsense) v(vdd) v(xdut.gate) v(xdut.xdetector.timer) v(xdut.xdetector.drive)
tran 2n 20u
wrdata ramp.txt i(vsense) v(xdut.gate) v(xdut.xdetector.timer) v(xdut.xdetector.drive) v(vdd)
.endc
.end
