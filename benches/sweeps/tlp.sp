* tlp: 100 ns rectangular current pulse into the unpowered rail
.include benches/papwell_clamp_leaves.spice
.param pulse_current=1
* 2 ns edges, flat top from 12 ns to 112 ns
itlp 0 vdd pulse(0 {pulse_current} 10n 2n 2n 100n 1)
crail vdd 0 200p
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

.option num_threads=1
.control
save v(vdd) v(xdut.gate) i(vsense)
tran 0.1n 200n
wrdata tlp.txt v(vdd) v(xdut.gate) i(vsense)
.endc
.end
