papwell parasitics: PS mode with D_UP as the kit's vertical pnp, collector on the substrate
.include benches/parasitics/ss_cold.spice

.include build/xschem/papwell_bigfet.spice
.include build/xschem/papwell_rdiode.spice
.include build/xschem/papwell_detector.spice
.include benches/papwell_clamp_leaves.spice
.include spice/papwell_pad.spice
.include papwell_paddiodes_cut.spice

* the p+ on PAD is the emitter, the n-well on VDD the base and the substrate under it the collector
.subckt papwell_up pad vdd vss area=1
xq collector vdd emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 m={nint(area / 11.56)}
vemitter pad emitter 0
vcollector collector vss 0
.ends

vhbm src 0 pwl(0 0 10n 2k)
chbm src hbm 100p
rhbm hbm pad 1.5k
crail vdd 0 200p
xdut pad vdd 0 papwell_pad

.option num_threads=1
.control
save v(pad) i(v.xdut.xdiodes.xup.vemitter) i(v.xdut.xdiodes.xup.vcollector)
tran 0.1n 1u
wrdata pad_pnp.txt v(pad) i(v.xdut.xdiodes.xup.vemitter) i(v.xdut.xdiodes.xup.vcollector)
.endc
.end
