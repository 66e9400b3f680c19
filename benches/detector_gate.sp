* detector_gate: detector output 500 ns into a 10 ns supply ramp, BigFET on GATE
.include build/xschem/papwell_bigfet.spice
vsupply src 0 pwl(0 0 10n {vdd})
rsupply src vdd 10
xdut vdd gate 0 papwell_detector
vsense vdd drain 0
xbigfet drain gate 0 papwell_bigfet

* gate route to the BigFET's straps, the clamp's own estimate
cgate gate 0 40f

.option num_threads=1
.control
save v(vdd) v(gate) v(xdut.timer) v(xdut.drive) i(vsense)
tran 1n 1u
meas tran vgate_v find v(gate) at=500n
meas tran vdd_v find v(vdd) at=500n
meas tran isink_a find i(vsense) at=500n
wrdata detector_gate.txt v(gate) v(xdut.timer) v(xdut.drive) v(vdd) i(vsense)
.endc
.end
