* powerup: 20 us supply ramp through 10 ohm
.include benches/papwell_clamp_leaves.spice
vsupply src 0 pwl(0 0 20u {vdd})
rsupply src vdd 10
crail vdd 0 200p
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

.option num_threads=1
.control
save i(vsense) v(xdut.gate) v(vdd)
tran 10n 60u
wrdata powerup.txt i(vsense) v(xdut.gate) v(vdd)
.endc
.end
