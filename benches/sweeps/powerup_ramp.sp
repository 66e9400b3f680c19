* powerup_ramp: supply ramp of adjustable length through 10 ohm
.include benches/papwell_clamp_leaves.spice
.param ramp_time=20u
vsupply src 0 pwl(0 0 {ramp_time} {vdd})
rsupply src vdd 10
crail vdd 0 200p
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

* 40 us past the ramp covers the slowest release, so the peak lies inside the record
.option num_threads=1
.tran 10n {ramp_time + 40u}
.control
save i(vsense) v(xdut.gate) v(vdd)
run
wrdata powerup.txt i(vsense) v(xdut.gate) v(vdd)
.endc
.end
