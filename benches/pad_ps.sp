* pad_ps: +2 kV human-body-model pulse on PAD, VSS grounded, VDD floating on its rail
.include benches/papwell_clamp_leaves.spice
.include spice/papwell_pad.spice
* the 100 pF charged to 2 kV is its equivalent, an uncharged 100 pF behind a 2 kV step
vhbm src 0 pwl(0 0 10n 2k)
chbm src hbm 100p
rhbm hbm pad 1.5k
crail vdd 0 200p
xdut pad vdd 0 papwell_pad

.option num_threads=1
.control
save v(pad) v(vdd) v(xdut.xclamp.gate) i(vhbm)
tran 0.1n 1u
wrdata pad_ps.txt v(pad) v(vdd) v(xdut.xclamp.gate) i(vhbm)
.endc
.end
