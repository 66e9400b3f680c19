Design review
=============

The plan of Papwell was reviewed before design work began, by working concrete cases through it at the worst corner. R1 to R8 are the findings of that review. R9 and R10 came from a second reading of the plan and the specification, and both were shown by simulation before the circuit was changed. R11 to R15 came from a review of the first circuit, by simulation of copies of its schematics at tt. Figures are from the schematic netlists, in the run named beside each.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - serious
     - 10 ns ramp at ss, -40 C, 1.62 V. An hvt driver at L 0.5 um needs 1.15 to 1.2 V across it before it conducts, so with a 1 us timer the on-time falls to 0.15 to 0.47 us against the 500 ns limit.
     - M_P is a standard pfet_01v8 at L 0.25 um (threshold about 1.05 V), the timer is near 2 us, and C_T is over ten times M_P's gate capacitance.
     - ramp_on_time at every locked corner in CI. At ss_cold the on-time is 689 ns (``make signoff``, 2026-12-23).
   * - R2
     - serious
     - D_P drawn as p+ in an n-well is a vertical pnp with its collector on VSS, so in silicon most of M_P's current goes to the substrate while the diode model shows none of it.
     - D_P is n+ in an isolated p-well (diode_pw2nd_05v5). Its parasitic npn has base and collector shorted (see R10).
     - ``make parasitics``, outside CI, at ss, -40 C. With the kit's pnp in place of D_P the clamp never reaches 10 mA (on-time 0 ns). With the npn and the deep n-well on DRIVE the on-time is 655 ns against 689 ns for the diode (2026-12-23).
   * - R3
     - serious
     - The shortest on-time pairs slow transistors with low timer resistance. A corner of slow transistors with high resistance shows 0.74 of the true worst on-time, so CI would pass a design 23 % short.
     - The locked corners pair slow transistors with res low and fast ones with res high.
     - ss_cold, ss_hot and ff_hot in CI, and ``make crossings`` outside CI at the ten crossings that they leave out (ss with res high at both temperatures and supplies, ff with res low, ff at 1.62 V, ff at -40 C and 1.98 V, tt at -40 C and 85 C), with the whole clamp extracted. Every row is met at every crossing. The shortest on-time there is 952 ns (ss, -40 C, res high), so ss_cold with res low (669 ns) stays the binding corner. Its table is ``doc/crossings.md`` (2026-12-24).
   * - R4
     - serious
     - A gate strap left open at one end cannot fail LVS, because every finger is strapped at both ends.
     - The layout fault removes the drain contacts of one finger, which floats that drain.
     - Fault ``bigfet_drain_contacts`` in papwell_bigfet's configuration, with ``fails = "lvs"``. It is caught in ``signoff run`` (two devices in the layout against one in the schematic at the floated drain).
   * - R5
     - moderate
     - The +2 kV budget credited M_P alone and ignored the Cgd coupling that lifts GATE first. With D_P reversed only that coupling is left, and its peak lies too close to the 4.5 V limit for hbm_pos to catch the fault reliably.
     - The reversed-D_P fault is judged on ramp_on_time, where coupling alone never holds 10 mA for 500 ns.
     - Fault ``dp_reversed`` with ``fails = "spec:ramp_on_time"``, planted in the detector's layout and schematic alike. The behavioural model carries the Cgd coupling and the gate dynamics, and its +2 kV peak agrees with the transistors within 1 % at every locked corner (row model_agreement, see the README for the run).
   * - R6
     - moderate
     - An R_G of 250 kohm gives R_G C_G of 2.8 us, which with the longer timer of R1 pushes the release at ff_hot past 5 us.
     - R_G is about 50 kohm, and D_P is 500 um2 so that it carries the larger gate current.
     - ramp_release at ff_hot (res high). The release is 4.10 us (``make signoff``, 2026-12-23).
   * - R7
     - moderate
     - res_high_po is 325 ohm per square, so the planned R_G area was three times too small.
     - R_G and R_T are res_xhigh_po (2 kohm per square).
     - Row detector_area in papwell_detector's configuration, at most 6000 um2. The drawn detector is 5496 um2 (``signoff run``, 2026-12-23).
   * - R8
     - moderate
     - The on-time margin was placed at ff_hot, the easiest corner, with extra margin for the resistor temperature coefficient that ngspice drops. That coefficient makes the cold on-time and the hot release pessimistic, not optimistic.
     - The margin sits at ss_cold, and the coefficient is carried by the model only.
     - ramp at ss_cold in CI. The model's on-time against temperature (``make curves``, 2026-12-24, tt): with the coefficient 1.47 us at -40 C against 1.23 us without it, and a release at 85 C of 2.57 us against 3.04 us. The transistor figures are the pessimistic ones at both ends.
   * - R9
     - serious
     - Standby at ff, 1.98 V, 85 C. M_P's off-state current alone leaves D_P about 10 mV forward, so M_P sees 1.970 V of the 1.98 V rail and the diode insertion does nothing. No row measured it.
     - R_B, about 12 Mohm of res_xhigh_po from VDD to DRIVE, holds D_P 255 mV forward at ff_hot for about 115 nA of standby current.
     - Project row standby_driver_headroom (at least 150 mV off the rail for both of M_P's voltages) at every corner. Without R_B the headroom at ff_hot is 10 mV, with it 263 mV (standby bench, 2026-12-23).
   * - R10
     - serious
     - With D_P's deep n-well on VDD the parasitic npn feeds GATE from VDD with gain, so the release is longer in silicon than the diode model shows, and the release row has a maximum.
     - The deep n-well is tied to DRIVE, which shorts the npn's base and collector. Its junction to the substrate is in the netlist on DRIVE (model__parasitic__diode_ps2dn, 900 um2).
     - ``make parasitics``: with the deep n-well on VDD the release at ss, -40 C grows from 0.91 to 2.46 us. A copy of that bench at ff_hot left the clamp above 10 mA at 20 us with the VDD tie and gave 4.02 us with the DRIVE tie.
   * - R11
     - serious
     - The drawn detector as Magic hands it to ngspice, with the drawn diode perimeters and no series-resistance setting. A schematic copy carrying exactly that gave D_P 6 mV forward and GATE at 0 V at tt while about 150 nA of bleed flowed, and the powerup, standby and step benches stopped near 5 us at D_P's sidewall knee.
     - The drawn detector is simulated from a netlist of the project's own (``layout/diode_settings.py``), which is Magic's netlist with each kit diode given the schematic's settings for its model (zero perimeter and ``rs_int``). signoff's lvs does not compare a diode's perimeter.
     - standby_driver_headroom and every other row on the extracted detector in CI (headroom 263 mV at ff_hot, ``signoff run``, 2026-12-23); ``tests/test_diode_settings.py`` (a known netlist in and out, an unparsed diode line fails).
   * - R12
     - serious
     - D_N, the deep n-well's junction to the substrate (model__parasitic__diode_ps2dn), has no layout device outside the photodiode marker, so lvs of the drawn detector fails with one device in the schematic and none in the layout.
     - D_N has left the detector schematic. The capacitance extraction carries the deep n-well's wiring capacitance on DRIVE, not its junction.
     - lvs of papwell_detector in CI. A side run on the schematic with and without D_N (``signoff sim`` of ramp and hbm_neg, 2026-12-23): at ss_cold the on-time is 689.46 and 689.44 ns, the release 0.905 us in both, and the -2 kV peak 1.702 and 1.733 V. At ff_hot the -2 kV peak is 1.475 and 1.500 V and the release 4.100 and 4.099 us. Only the -2 kV peak moves, by 2 %, because D_N no longer conducts from VSS to DRIVE.
   * - R13
     - moderate
     - A power-up faster than the 20 us ramp turns the clamp on (33 mA for a 2 us ramp and 2.5 uA for a 5 us ramp at tt), and a user with a fast supply has no figure to design against.
     - The datasheet states the shortest power-up ramp that stays within 100 uA at each locked corner.
     - ``make powerup-ramp`` (2026-12-24, whole clamp extracted): 3.55 us at tt, 1.45 us at ss_cold, 3.45 us at ss_hot and 6.63 us at ff_hot, each within 3 % (``doc/powerup_ramp.md``, and the datasheet's Power-up section).
   * - R14
     - moderate
     - Standby current is almost all bleed through R_B, and ngspice drops res_xhigh_po's temperature coefficient, so the simulated leakage against temperature is flat where silicon's is not.
     - The behavioural model carries the coefficient, and the datasheet says which curve is the model's.
     - ``make curves`` (2026-12-24, tt, 1.8 V): the model with the coefficient gives 91 nA at -40 C and 177 nA at 85 C, without it 106 and 157 nA, and the transistors 107 and 164 nA (``doc/curves.md``).
   * - R15
     - minor
     - The HBM stand-in target repeated what the sign-off judges. The HBM rows were pending only because their locked rows gave no reason for a deck without a supply.
     - The locked HBM rows now give that reason. The stand-in target and its two pending rows are gone.
     - hbm_pos_peak and hbm_neg_peak in ``signoff run`` at every locked corner.
