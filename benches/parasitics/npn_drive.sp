papwell parasitics: D_P as the parasitic npn, deep n-well on DRIVE
.include benches/parasitics/ss_cold.spice

.include build/xschem/papwell_bigfet.spice
.include build/xschem/papwell_rdiode.spice
.include benches/papwell_clamp_leaves.spice
.include papwell_detector_cut.spice

* substrate pin tied to the collector, because the netlist's own ps2dn diode already models the
* deep n-well to substrate junction and the kit cell's cjs would add it again for each of the 500 cells
.subckt papwell_dp drive gate dnw vdd vss
xq dnw drive gate dnw sky130_fd_pr__npn_05v5_W1p00L1p00 m=500
vtie dnw drive 0
.ends

vsupply src 0 pwl(0 0 10n {vdd})
rsupply src vdd 10
vsense vdd vclamp 0
xdut vclamp 0 papwell_clamp_leaves

.option num_threads=1
.control
save i(vsense) v(vdd) v(xdut.gate) v(xdut.xdetector.drive)
tran 2n 20u
wrdata npn_drive.txt i(vsense) v(xdut.gate) v(xdut.xdetector.drive) v(vdd)
.endc
.end
