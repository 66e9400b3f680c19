* pad_cap: PAD capacitance at half the supply, both rails powered
.include benches/papwell_clamp_leaves.spice
.include spice/papwell_pad.spice
.include build/sim/papwell_paddiodes_sidewalls.spice
vsupply vdd 0 {vdd}
vpad pad 0 {vdd/2}
xdut pad vdd 0 papwell_pad

* the simulated cell carries no diode perimeter, so its drawn sidewalls hang beside it
* as kit diodes of the drawn perimeter and no area, on the same nodes
xsidewalls sidewalls_pad vdd 0 papwell_paddiodes_sidewalls
vsidewalls pad sidewalls_pad 0

.option num_threads=1
.control
op
alter vpad ac = 1
ac lin 1 1meg 1meg
let cpad_pf = -imag(i(vpad)) / (2 * pi * 1e6) * 1e12
let sidewall_pf = imag(i(vsidewalls)) / (2 * pi * 1e6) * 1e12
print cpad_pf
print sidewall_pf
.endc
.end
