* standby: supply current after a 20 us power-up
.include benches/papwell_clamp_leaves.spice
vsupply src 0 pwl(0 0 20u {vdd})
rsupply src vdd 10
crail vdd 0 200p
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

* standby comes from a transient, because a failed operating point would pass silently as one
.option num_threads=1
.control
save i(vsense) v(xdut.gate) v(xdut.xdetector.timer) v(xdut.xdetector.drive) v(vdd)
tran 20n 200u
wrdata standby.txt i(vsense) v(xdut.gate) v(xdut.xdetector.timer) v(xdut.xdetector.drive) v(vdd)
.endc
.end
