* hbm_pos: +2 kV human-body-model pulse into the rail
.include benches/papwell_clamp_leaves.spice
* the 100 pF charged to 2 kV is its equivalent, an uncharged 100 pF behind a 2 kV step
vhbm src 0 pwl(0 0 10n 2k)
chbm src hbm 100p
rhbm hbm vdd 1.5k
crail vdd 0 200p
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

.option num_threads=1
.control
save v(vdd) v(xdut.gate) i(vsense)
tran 0.1n 1u
wrdata hbm_pos.txt v(vdd) v(xdut.gate) i(vsense)
.endc
.end
