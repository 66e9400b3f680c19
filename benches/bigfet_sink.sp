* bigfet_sink: BigFET drain voltage while it sinks 1 A with its gate at the supply
* a 1.5 kV ramp behind the HBM bench's 1.5 kohm gives 1 A with a 10 ns edge
vstress src 0 pwl(0 0 10n 1.5k 200n 1.5k)
rstress src drain 1.5k
crail drain 0 200p
vsense drain fet 0

* 200 ohm is about the detector's output resistance with M_P fully on at ss, -40 C
vgate bias 0 {vdd}
rgate bias gate 200

* the counted strap and contact resistance of each net, 0.024 ohm from the port strap to the
* farthest finger, as kit metal 4 (0.046 ohm/sq), because the extraction carries no resistance
rdrain fet fet_drain sky130_fd_pr__res_generic_m4 w=1 l=0.52
rsource fet_source 0 sky130_fd_pr__res_generic_m4 w=1 l=0.52
xdut fet_drain gate fet_source papwell_bigfet

.option num_threads=1
.control
save v(drain) v(gate) i(vsense)
tran 0.1n 200n
meas tran vdrain_v max v(drain) from=10n to=200n
meas tran isink_a avg i(vsense) from=100n to=200n
wrdata bigfet_sink.txt v(drain) v(gate) i(vsense)
.endc
.end
