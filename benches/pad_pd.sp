* pad_pd: +2 kV human-body-model pulse on PAD, VDD grounded, VSS floating on its rail
.include benches/papwell_clamp_leaves.spice
.include spice/papwell_pad.spice
* the 100 pF charged to 2 kV is its equivalent, an uncharged 100 pF behind a 2 kV step
vhbm src 0 pwl(0 0 10n 2k)
chbm src hbm 100p
rhbm hbm pad 1.5k
crail vss 0 200p
xdut pad 0 vss papwell_pad

.option num_threads=1
.control
save v(pad) v(vss) v(xdut.xclamp.gate) i(vhbm)
tran 0.1n 1u
wrdata pad_pd.txt v(pad) v(vss) v(xdut.xclamp.gate) i(vhbm)
.endc
.end
