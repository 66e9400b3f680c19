Design review
=============

The plan of Papwell was reviewed before design work began, by working concrete cases through it at the worst corner. R1 to R8 are the findings of that review. R9 and R10 came from a second reading of the plan and the specification, and both were shown by simulation before the circuit was changed. R11 to R15 came from a review of the first circuit, by simulation of copies of its schematics at tt. R16 to R25 came from a review of the release, by reading the layout scripts, the model and the benches and by rerunning copies of the extracted cells. P1 to P5 came from a review of the revised current-path, model, bleed and pad-mode plan, and X5 from rerunning the pad sizes on the extracted clamp. Q1 to Q4 came from a review of the revised bleed and of the plan for the assembled cell, with ngspice runs on copies of the schematics. B1 records the bleed that was built and A1 the assembled cell. Each figure names the run that made it.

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
     - ramp_on_time at every locked corner in CI. At ss_cold the on-time is 668 ns (``.ci/run``, 2026-12-24).
   * - R2
     - serious
     - D_P drawn as p+ in an n-well is a vertical pnp with its collector on VSS, so in silicon most of M_P's current goes to the substrate while the diode model shows none of it.
     - D_P is n+ in an isolated p-well (diode_pw2nd_05v5). Its parasitic npn has base and collector shorted (see R10).
     - ``make parasitics``, outside CI, at ss, -40 C. With the kit's pnp in place of D_P the clamp never reaches 10 mA (on-time 0 ns). With the npn and the deep n-well on DRIVE the on-time is 516.5 ns against 543.8 ns for the diode on the schematic, 5 % shorter, and the extracted clamp has 668 ns in CI (2026-12-24).
   * - R3
     - serious
     - The shortest on-time pairs slow transistors with low timer resistance. A corner of slow transistors with high resistance shows 0.74 of the true worst on-time, so CI would pass a design 23 % short.
     - The locked corners pair slow transistors with res low and fast ones with res high.
     - ss_cold, ss_hot and ff_hot in CI, and ``make crossings`` outside CI at the ten crossings that they leave out (ss with res high at both temperatures and supplies, ff with res low, ff at 1.62 V, ff at -40 C and 1.98 V, tt at -40 C and 85 C), with the whole clamp extracted. Every row is met at every crossing. The shortest on-time there is 951 ns (ss, -40 C, res high), so ss_cold with res low (668 ns) stays the binding corner. Its table is ``doc/crossings.md`` (2026-12-24).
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
     - ramp_release at ff_hot (res high). The release is 4.15 us (``.ci/run``, 2026-12-24).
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
     - Project row standby_driver_headroom (at least 150 mV off the rail for both of M_P's voltages) at every corner. Without R_B the headroom at ff_hot is 10 mV, with it 263 mV (standby bench, 2026-12-23). With B_P in its place (B1) the smallest headroom is 173.8 mV at ss_hot (``.ci/run`` of 1773737, 2026-12-24).
   * - R10
     - serious
     - With D_P's deep n-well on VDD the parasitic npn feeds GATE from VDD with gain, so the release is longer in silicon than the diode model shows, and the release row has a maximum.
     - The deep n-well is tied to DRIVE, which shorts the npn's base and collector. Its junction to the substrate is in the netlist on DRIVE (model__parasitic__diode_ps2dn, 900 um2).
     - ``make parasitics``: with the deep n-well on VDD the release at ss, -40 C grows from 0.70 to 2.29 us (2026-12-24, schematic). A copy of that bench at ff_hot left the clamp above 10 mA at 20 us with the VDD tie and gave 4.02 us with the DRIVE tie.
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
     - With R_B, ``make curves`` (2026-12-24, tt, 1.8 V) gave 91 nA at -40 C and 177 nA at 85 C in the model with the coefficient, 106 and 157 nA without it, and 107 and 164 nA on the transistors. B_P (B1) has no resistor coefficient, and the rerun of ``make curves`` on 2026-12-24 gives 29.0 and 53.4 nA in the model with or without it and 28.6 and 56.9 nA on the transistors (``doc/curves.md``).
   * - R15
     - minor
     - The HBM stand-in target repeated what the sign-off judges. The HBM rows were pending only because their locked rows gave no reason for a deck without a supply.
     - The locked HBM rows now give that reason. The stand-in target and its two pending rows are gone.
     - hbm_pos_peak and hbm_neg_peak in ``signoff run`` at every locked corner.
   * - R16
     - serious
     - The reverse diode's p+ rings carried one row of licons (585 ohm each, 177 a column, about 162 mA a column at 1.3 A). Counted cut by cut, the VSS side was 0.47 ohm and the VDD side 0.075 ohm against the 0.07 and 0.055 ohm stated, and the diode alone reached 2.989 V at ss_cold against the 3 V limit.
     - The diode is redrawn as eight 2.65 x 58 um stripes with three licon rows on every inner p+ column and metal 1 to 4 over every column and stripe. Counted, VSS is 0.191 ohm and VDD 0.058 ohm, and both are in rdiode_forward's deck as kit metal 4. The row holds the diode alone to 2.7 V (P3).
     - rdiode_forward_drop at tt, ss_cold and ff_hot in CI: 2.27 V at tt, 2.19 V at ss_cold and 2.39 V at ff_hot (``.ci/run``, 2026-12-24) (worst at ff_hot, where the kit's metal resistor reads 1.5 times its typical value).
   * - R17
     - serious
     - Magic's resistance extraction of the drawn BigFET, fed at one point, gave 0.114 ohm on VDD and 0.124 ohm on VSS against the 0.037 ohm stated, and bigfet_sink_drain rose from 0.112 to 0.334 V at ff_hot.
     - Both nets come out as metal 4 straps along the whole array, labelled as the ports, and step down through via arrays to 55 stacked licon and mcon pairs a stripe. Counted, each net is 0.024 ohm from its strap to the farthest finger's licons. Magic's resistance extraction of the new cell, with the metal 4 straps taken as fed along their length, gives 0.032 to 0.033 ohm to the farthest finger. bigfet_sink and papwell_clamp carry the counted figure as kit metal 4.
     - bigfet_sink_drain at tt, ss_cold and ff_hot in CI: 0.152 V at tt, 0.133 V at ss_cold and 0.186 V at ff_hot (``.ci/run``, 2026-12-24).
   * - R18
     - serious
     - The reverse diode's metal 1 trunks carried about 200 mA per um when fed from one end, near the adiabatic melting density of 0.36 um aluminium under this pulse (about 210 mA per um).
     - Every strap of the stress path is held to 50 mA/um on metal 1 and 2, 120 mA/um on metal 3 and 4, and 10 mA a cut, with no li carrying the current sideways, and is counted as fed from one end unless the cell draws the strap that feeds it along its length.
     - Each strap's resistance and current density are written beside it in the layout scripts. The worst are 99 mA/um on the BigFET's metal 4 fed from one end, 28 mA/um on the reverse diode's metal 3 and 0.56 mA a cut (README, Current path).
   * - R19
     - serious
     - The model's -2 kV peak was 2.22 V against the transistors' 0.98 V at tt, 113 to 140 % off at every corner. Its BigFET law was forward-only and fitted from 0.1 to 3.3 V, while the transistors carry most of the current through the drain junction and the reverse channel.
     - The BigFET's channel law is symmetric in drain and source and is fitted with its drain junction to a forward sweep out to 5 V and a reverse sweep. D_R is swept out to 1.3 A. The model refuses any state outside its sweeps, and the bench runs the -2 kV deck itself.
     - Project row model_neg_agreement at every corner in CI: 0.17 % at tt, 0.32 % at ss_cold, 0.29 % at ss_hot and 0.89 % at ff_hot (``.ci/run``, 2026-12-24). pytest cases of the refusal.
   * - R20
     - moderate
     - model_on_time was judged with res_xhigh_po's temperature coefficient, which no simulation applies (828 ns at ss_cold against 669 ns on the transistors).
     - The row and every figure of the model bench are computed without the coefficient, as model_agreement is. The coefficient stays in the datasheet's model curves, labelled as the model's estimate.
     - model_on_time in CI: 671 ns at ss_cold against 668 ns on the transistors, and the model runs 0.4 to 1.5 % long at every corner (``.ci/run`` of 1773737, 2026-12-24). The fault rt_tenth_model fails it: 83 ns at ss_cold up to 492 ns at ff_hot, so every corner fails.
   * - R21
     - moderate
     - 125 ns of the 169 ns on-time margin at ss_cold came from one extracted capacitor, D_C's n-well to the substrate (0.21 pF), which Magic computes with a fixed coefficient. Without it the on-time is 540.5 ns.
     - A side run bounds that capacitor at the kit's lowest n-well corner. The on-time stays above 600 ns, so the timer is unchanged.
     - ``make side-runs`` (2026-12-24, ss_cold): 668.2 ns as extracted, 648.4 ns with the capacitor scaled by the kit's lowest n-well corner (0.79, its sf corner), and 646.0 ns with the kit's own n-well junction at that corner in its place, which also follows the bias.
   * - R22
     - moderate
     - step_recovery's figure is where the current first enters the 1 uA band after the 300 mV step. The current stays 0.68 to 0.95 uA above standby and is within 0.1 uA only after 1.1 to 1.2 us.
     - The step bench prints the settle time to within 0.1 uA (t_settle_us) beside the row's figure, and the datasheet gives both.
     - step bench at every corner in CI: 1.12 us at ss_cold to 1.25 us at ff_hot, beside a recovery of 0.012 us (``.ci/run``, 2026-12-24).
   * - R23
     - moderate
     - Under -2 kV the deep n-well's junction to the substrate feeds DRIVE and, through M_P's drain junction, VDD. That path was in no netlist and ran through one mcon and via1 stack with li around the deep n-well's ring.
     - A side run puts D_N back and reads its current. DRIVE's path is sized for the current at the reverse diode's 2.7 V allocation: metal 1 over the ring (302 licons, 284 mcons), 152 via1 cuts into a metal 2 plate and 57 via1 cuts on M_P's drains, every cut under 2 mA and every strap under 35 mA/um.
     - ``make side-runs`` (2026-12-24): D_N carries 0.041 mA at ss_cold and 0.021 mA at ff_hot under -2 kV and leaves the peak unchanged, and 74 and 100 mA with VSS held 2.7 V above VDD.
   * - R24
     - moderate
     - The extracted -2 kV peak of 1.06 V came from the fixed per-device body resistance of 400 extracted fingers (the schematic written as 400 fingers gave 1.074 V), not from silicon. The array's body reached VSS only through the outer ring.
     - The reverse diode alone holds the limit (R16). The BigFET has a p+ tap column in every row, so no finger is more than 7.7 um from a tap.
     - rdiode_forward_drop in CI; the BigFET's layout script.
   * - R25
     - minor
     - detector_gate_drive reads GATE 500 ns into the ramp through 10 ohm. At that instant GATE is VDD less M_P's source-drain voltage and D_P's drop, and VDD is set by the 10 ohm source, so a stronger BigFET lowers GATE while it sinks more current.
     - The row stays as the ss_cold check of gate drive. detector_gate_sink, the BigFET's current at the same instant, is the figure that carries the meaning.
     - detector_gate_drive and detector_gate_sink at ss_cold in CI: 0.712 V and 18.6 mA (``.ci/run``, 2026-12-24).
   * - P3
     - serious
     - The planned 2.4 V for the reverse diode alone did not fit in 2000 um2. Its junction and ``rs_int`` gave 2.28 V at ss_cold, its cuts as drawn 0.54 V more, and 2.4 V would have needed about 2360 um2.
     - The reverse diode alone is allocated 2.7 V of the 3 V limit, with no help from the BigFET's drain junction. The redrawn diode's larger junction (1230 um2) brings its junction and ``rs_int`` to 1.98 V at ss_cold, which leaves 0.7 V for cuts and straps.
     - rdiode_forward_drop at 2.7 V in CI (R16).
   * - P1
     - serious
     - PS and ND at ss_cold with the first planned 800 um2 of pd2nw and 1300 um2 of pw2nd. The kit's junctions drop 1.145 and 0.944 V at 1.3 A before ``rs_int``, and the whole clamp gave PS 4.37 V and ND 4.18 V before any strap or contact, which the counted straps push over 4.5 V.
     - The sizes come from the whole clamp in ngspice: D_UP 1400 um2 and D_DN 1600 um2, drawn as three stripes each, with the pad cell's straps counted (PAD 0.0735, VDD 0.0677 and VSS 0.0830 ohm) and in the pad level.
     - pad_ps_peak and pad_nd_peak at every corner in CI: PS 4.330, 4.146, 4.271 and 4.584 V and ND 4.363, 4.205, 4.277 and 4.601 V at tt, ss_cold, ss_hot and ff_hot. Both miss at ff_hot, where the kit metal buses read 0.379 ohm a rail, and stand in the pending list with three recorded attempts (``doc/failures.md``, Pad zap modes worst at ff_hot).
   * - P2
     - serious
     - With those sizes and 0.25 ohm buses the pair loads PAD with about 2.3 pF, sidewalls included, against a planned 2 pF.
     - pad_capacitance holds 2.5 pF at tt and 2 pF stays as a stretch row. The pad metal is kept clear of the rails, which brings PAD's wiring to 74.8 fF, and the wide stripes bring the drawn sidewalls to 33 fF.
     - pad_capacitance at tt in CI: 2.393 pF, of which 0.033 pF are the drawn sidewalls that the bench hangs beside the extracted cell.
   * - P5
     - moderate
     - A model of the pad diodes fitted to forward sweeps alone refuses every pad run, because the idle diode of each zap mode sits 2 to 4.5 V reversed.
     - Each diode is fitted to a forward sweep to 2.5 V (past 1.3 A), a reverse sweep to -5.5 V and a C-V run over the reverse range, and the model refuses a diode voltage outside them.
     - Project row model_pad_agreement in CI: the model's PS peak is within 0.27 to 0.76 % of the transistors' at every corner. pytest cases of the fits and the refusal.
   * - X5
     - serious
     - The pad sizes came from the schematic clamp. On the extracted clamp with its counted straps at ss_cold and 0.25 ohm buses, PS is 4.37 V with 1200 um2 and ND 4.32 V with 1600 um2, 3 to 4 % inside 4.5 V before the pad cell's own cuts, and larger diodes miss pad_capacitance.
     - D_UP is 1400 um2, which the capacitance row leaves room for, and the cell's cuts are kept to 0.07 to 0.08 ohm a net. The clamp's voltage at 1.3 A and the bus are the shared levers: a doubled BigFET was tried and fails detector_gate_drive, and the bus rule is stated for the integrator.
     - pad_ps_peak, pad_nd_peak and pad_capacitance in CI (P1, P2). ``make pad-bus`` gives the largest bus per rail that holds 4.5 V at ss_cold and ff_hot (``doc/pad_bus.md``).
   * - P4
     - moderate
     - A 30 nA standby with R_B needs R_B at least 4.3 times longer, about 2500 um2 more than the detector's budget at the densest fold. A single off transistor as the bleed holds only 117 to 139 mV at ss, 85 C, because its current falls at ss while D_P's saturation current does not.
     - R_B is replaced by B_P, a stack of long pfets with their gates on VSS (B1).
     - standby_tt_bleed on 30 mismatch samples at tt, standby_ff_hot_bleed at ff_hot, standby_driver_headroom at every locked corner and standby_driver_headroom_mismatch on 30 samples at ss_hot, all in CI. ``make crossings`` holds the headroom at every crossing (B1).
   * - Q1
     - serious
     - A 15 nA bleed (94 pfets in series) with D_P at 500 um2 holds DRIVE at 142.8 mV in the standby bench at ss, 85 C, 1.62 V, below standby_driver_headroom's 150 mV. A smaller D_P buys headroom with gate drive on the ramp (GATE 0.7019 against 0.7058 V at ss_cold with 100 um2), and detector_gate_drive has only 12 mV of margin.
     - The stack is fifty devices, aimed at 30 nA, and D_P stays at 500 um2.
     - standby_driver_headroom at every corner and crossing, and detector_gate_drive and ramp_on_time at ss_cold, in CI and ``make crossings`` (B1).
   * - Q2
     - moderate
     - The model fitted the bleed as one conductance beside M_P from a 3.3 V grid and scaled it with res_xhigh_po's temperature coefficient. For the fifty-pfet stack any such conductance predicts 85 to 261 nA in standby against 27 nA.
     - The bleed has its own law, fitted at each corner from a supply sweep of the detector with TIMER at the supply and DRIVE held near its standby value, with no resistor coefficient.
     - pytest on a known curve (``tests/test_model_laws.py``, ``tests/test_model_fit.py``), and the model's standby against the transistors (Behavioural model in the README).
   * - B1
     - decision
     - The bleed that replaces R_B must bring standby to 30 nA or less at tt inside the detector's 6000 um2 while M_P stays at least 150 mV off the rail at every corner, crossing and mismatch sample.
     - B_P is fifty pfet_01v8 of W 0.42 um and L 7.9 um in series, every gate on VSS and every body on VDD, drawn as ten strips under five shared gates in about 8 x 42 um. L stays below the kit's W 0.42 um bin for L 8 to 20 um, whose parameters fail at ss. The detector shrinks from 5496 to 4297 um2. The 20 nA stretch row is left missed, because ninety-four devices reach 15 nA but fail the headroom.
     - ``.ci/run`` of 1773737 (2026-12-24), on the extracted clamp: 28.4 to 28.6 nA at tt over the 30 samples, 67.4 nA at ff_hot, headroom 173.8 mV at ss_hot (173.6 to 173.9 mV over 30 samples there). ``make crossings`` (2026-12-24): smallest headroom 174.0 mV at ss, 85 C, 1.62 V, res high. On-time at ss_cold 668.0 ns and release at ff_hot 4.148 us in the same run, against 668.2 ns and 4.152 us with R_B. detector_gate_drive 0.712 V and detector_gate_sink 18.5 mA at ss_cold.
   * - Q3
     - serious
     - The assembled cell's LVS would compare against ``spice/papwell_clamp.spice``, whose estimated GATE load is an ideal capacitor, which signoff's lvs refuses. Its strap resistors have no drawn counterpart either.
     - ``spice/papwell_clamp.spice`` holds the three instances only. The leaf-level decks include ``benches/papwell_clamp_leaves.spice``, which adds the counted straps and the GATE route's load to the same three instances.
     - lvs of papwell_clamp in ``signoff/papwell_clamp.toml`` (74 devices and 2 ports match, ``.ci/run`` of 41a9091 on 2026-12-24). ``tests/test_symbols.py`` netlists the clamp's xschem symbol in a chip schematic and compares it with ``spice/papwell_clamp.spice``.
   * - Q4
     - serious
     - The diode-settings script reads one schematic and stops when a diode's model is not in it, so it cannot make the assembled cell's netlist, and Magic's own diode lines stall the +2 kV run once D_P conducts.
     - The script reads every leaf's schematic netlist and keeps its check that every instance of one kit diode carries the same settings, across the leaves as well.
     - pytest of the script with several schematics (``tests/test_diode_settings.py``: the assembled netlist, leaves in either order, leaves that disagree, a model in no leaf, a missing file). clamp_hbm_pos_peak on the assembled extraction at every locked corner (A1).
   * - A1
     - decision
     - papwell_clamp must be one hard cell with its rails on metal 4 across every leaf, within the leaves' budgets plus 10 % (25000 um2), with the GATE route drawn and extracted.
     - The leaves stand in one column, the detector at the foot with D_P's deep n-well at the far end from the BigFET, then the BigFET and the reverse diode turned by 90 degrees, so that every leaf's VSS lies under one strap on the west and its VDD under one on the east (29.1 um each). GATE runs 84 um on metal 3 in a channel west of the detector. The detector's rails come up through via stacks sized for D_N's 100 mA. The cell is 59.3 x 296.9 um, 17595 um2.
     - ``.ci/run`` of 41a9091 (2026-12-24): DRC, LVS and LEF clean, clamp_hbm_pos_peak 2.285 V at ss_cold. The route adds 30.9 fF to GATE (``make gate-load``). ``make clamp-ramp`` (``doc/clamp_ramp.md``, 2026-12-24): the whole cell's on-time at ss_cold is 666.2 ns against 668.0 ns on the leaves, and its release at ff_hot 4.153 against 4.147 us.
