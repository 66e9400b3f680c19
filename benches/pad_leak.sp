* pad_leak: PAD current with PAD held at 0 V and then at the supply
.include benches/papwell_clamp_leaves.spice
.include spice/papwell_pad.spice
vsupply src 0 pwl(0 0 20u {vdd})
rsupply src vdd 10
crail vdd 0 200p
* PAD is held at 0 V until 150 us, then driven to the supply in 1 us and held there
vdrive drive 0 pwl(0 0 150u 0 151u {vdd})
rdrive drive pad_source 1k
vsense pad_source pad 0
xdut pad vdd 0 papwell_pad

* leakage comes from a transient, because a failed operating point would pass silently as one
.option num_threads=1
.control
save i(vsense) v(pad) v(vdd)
tran 20n 300u
wrdata pad_leak.txt i(vsense) v(pad) v(vdd)
.endc
.end
