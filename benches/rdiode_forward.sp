* rdiode_forward: reverse diode forward drop at the 1.3 A peak of a -2 kV pulse
* VDD is held and the stress current enters at VSS, as under a negative pulse on VDD
iforward 0 vss pwl(0 0 10n 1.3 200n 1.3)
xdut dut_vdd dut_vss papwell_rdiode

* the extraction has no resistance, so the counted straps and contacts of each net, from its metal 4
* port strap to the farthest stripe's contacts (layout/papwell_rdiode.tcl), stand here in series as
* kit metal 4 of 0.046 ohm/sq at 30 C: VDD 0.0577 ohm (straps 0.0332, cuts 0.0245) and
* VSS 0.191 ohm (straps 0.0356, cuts 0.1554, of which licon to p+ 0.1498)
rvdd 0 dut_vdd sky130_fd_pr__res_generic_m4 w=1 l=1.254
rvss vss dut_vss sky130_fd_pr__res_generic_m4 w=1 l=4.153

.option num_threads=1
.control
save v(vss)
tran 0.1n 200n
meas tran vforward_v avg v(vss) from=100n to=200n
wrdata rdiode_forward.txt v(vss)
.endc
.end
