papwell parasitics: PS mode with D_UP as drawn, a pd2nw diode
.include benches/parasitics/ss_cold.spice

.include build/xschem/papwell_bigfet.spice
.include build/xschem/papwell_rdiode.spice
.include build/xschem/papwell_detector.spice
.include benches/papwell_clamp_leaves.spice
.include spice/papwell_pad.spice
.include papwell_paddiodes_cut.spice

.subckt papwell_up pad vdd vss area=1
xd emitter vdd sky130_fd_pr__diode_pd2nw_05v5 area={area} perim=0 rs_int=600
vemitter pad emitter 0
vcollector vss 0 0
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
wrdata pad_designed.txt v(pad) i(v.xdut.xdiodes.xup.vemitter) i(v.xdut.xdiodes.xup.vcollector)
.endc
.end
