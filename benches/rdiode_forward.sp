* rdiode_forward: reverse diode forward drop at the 1.3 A peak of a -2 kV pulse
* VDD is held and the stress current enters at VSS, as under a negative pulse on VDD
iforward 0 vss pwl(0 0 10n 1.3 200n 1.3)
xdut 0 vss papwell_rdiode

.option num_threads=1
.control
save v(vss)
tran 0.1n 200n
meas tran vforward_v avg v(vss) from=100n to=200n
wrdata rdiode_forward.txt v(vss)
.endc
.end
