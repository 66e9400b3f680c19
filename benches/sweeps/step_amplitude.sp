* step_amplitude: rail step of adjustable height with a 1 ns edge on a settled supply
.include benches/papwell_clamp_leaves.spice
.param step_voltage=0.3
vsupply src 0 pwl(0 0 20u {vdd} 60u {vdd} 60.001u {vdd + step_voltage})
rsupply src vdd 1
crail vdd 0 200p
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

.option num_threads=1
.control
save i(vsense) v(xdut.gate) v(vdd)
tran 5n 80u
wrdata step_amplitude.txt i(vsense) v(xdut.gate) v(vdd)
.endc
.end
