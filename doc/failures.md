# Design failures

Each entry is a failure met while the clamp was designed or simulated, with its cause and the fix that was made.

## BigFET instance has no model bin

A single nfet_01v8 of 8000 um in 400 fingers stopped ngspice with "could not find a valid modelname". The kit's nfet_01v8 bins are chosen by the total width of the instance, and the widest bin ends at 1010 um. The BigFET is now eight instances of 1000 um (50 fingers of 20 um each), which also gives each its own mismatch draw.

## Forward-biased kit diodes stall the transient

The first 10 ns ramp at tt needed five minutes for 100 ns and then stopped with "timestep too small" at DRIVE. The series resistance of diode_pw2nd_05v5 (and of diode_pd2nw_05v5) is written as `rs_int = 981e-12`, which ngspice applies against the area in square micrometres under the kit's `scale=1u`. That leaves about 2e-12 ohm between the terminal and the junction, so the current through any source next to a conducting diode is quantised in steps of 15 to 30 uA and Newton iteration cannot settle once D_P conducts. A copy of the model with no series resistance ran normally.

Every pw2nd and pd2nw instance now sets `rs_int` on the instance (981 and 600, in ohm square micrometres), which is the parameter that the kit's own ESD diode variants override. D_P then has about 2 ohm and each D_R stripe about 8 ohm. The extra resistance only raises the -2 kV peak. The deep n-well diode (model__parasitic__diode_ps2dn) has its series resistance as a literal, so it cannot be mended this way. It is reverse biased except under negative stress, where no stall was seen.

## Sidewall capacitance step at 0.1 V forward

With the series resistance mended, the 20 us power-up still stopped at 5.26 us ("timestep too small" at D_P's internal node) with D_P exactly 0.10 V forward, and the -2 kV pulse crawled for minutes with DRIVE held at -0.267 V. Both voltages are the knee fcs times php of a sidewall junction (0.5 x 0.2 V for pw2nd, 0.5 x 0.535 V for the deep n-well diode), where the level-3 diode's sidewall charge changes form. Setting perim to zero on D_P alone let the power-up finish in 3 s.

Every diode of the design is now given its area and a zero perimeter. The sidewall is about 4 % of D_P's saturation current and a smaller share of its capacitance. On D_R it is about 18 % of the current, so dropping it raises the -2 kV peak, which keeps the figure conservative. The drawn perimeters stay in the schematic comments for the layout.

## Measurement error on a clamp that never conducts

With D_P reversed (the planted fault) the ramp bench found no 10 mA crossing, and the measurement script exited with an error. The sign-off counts an error as a crash, not as a caught fault. A complete 20 us record whose current never reaches 10 mA now gives an on-time of 0 ns, which fails ramp_on_time as it should. A record that starts or ends above the level still raises an error.

## Step figures from a record that ends at the step

A unit test found that a step record ending at 60 us gave zero gate lift and zero recovery time and passed both rows. The settling time now needs the record to run at least 2 us past the step, and every peak figure fails when the maximum lies on the last sample, which is the mark of a record cut short.

## Detector without a standby bleed

Without R_B, D_P carried only M_P's off-state current in standby. At ff, 1.98 V and 85 C it sat 10 mV forward, so M_P's source-drain and gate-drain voltages were 1.970 V of the 1.98 V rail and the diode insertion did nothing. R_B (about 12 Mohm of res_xhigh_po from VDD to DRIVE) now holds D_P 255 mV forward there and 391 mV at tt, for about 115 nA of standby current. The standby bench prints M_P's headroom, and the project row standby_driver_headroom holds it at 150 mV or more at every corner.

## Deep n-well on VDD keeps the clamp on

With D_P's deep n-well on VDD, as first planned, the parasitic npn of the isolated p-well has its collector on VDD and feeds GATE with gain. The bipolar side bench (`make parasitics`, with the kit's npn_05v5 in place of D_P) gave a release of 2.46 us at ss, -40 C against 0.91 us for the diode. A copy of the same decks moved to ff, 1.98 V, 85 C, res high and run once outside the bench left the clamp sinking more than 10 mA at the end of the 20 us record. The deep n-well is now tied to DRIVE, which shorts the npn's base and collector. In that copy the release is then 4.02 us against 4.10 us for the diode model.

## Trapezoidal ringing after the rail step

The clamp current after the 1 ns step alternated from one time step to the next between about 0.4 and 1.1 uA at ff_hot, so the recovery time depended on where the ringing crossed the 1 uA band (0.04 to 0.22 us over the corners). That is the trapezoidal rule ringing on the stiff rail and junction capacitances, not a circuit response. Every bench now runs with `method=gear` (the `[spice]` options of the sign-off configuration), which gives a smooth decay and a recovery of 0.012 to 0.014 us. The other figures moved by 2 % or less (the gate lift most, from 86.4 to 87.7 mV at ff_hot).

## Magic's diode lines stall the drawn detector

Magic writes each drawn kit diode with its drawn perimeter and without `rs_int`, which brings back both stalls above (the series resistance near 1e-12 ohm and the sidewall knee at 0.1 V forward). The drawn detector is therefore simulated from `build/sim/papwell_detector.spice`, which `layout/diode_settings.py` makes from Magic's netlist. The script gives each kit diode the zero perimeter and the `rs_int` that the schematic gives its model (pd2nw 600 and pw2nd 981) and changes nothing else, so areas, nodes and parasitic capacitors stay as Magic extracted them. It stops on a diode line it cannot read, on a diode model that the schematic lacks, and on schematic instances of one model that disagree. This is a simulator workaround. signoff's lvs does not compare a diode's perimeter, so the netlist still matches the schematic.

`signoff extract` refused the detector's configuration while that netlist did not exist yet. The configuration names it through `[vars] sim`, and the build extracts with `-D sim=` before the script writes it.

## D_C's n-well lengthens the timer

With the detector drawn, the release at ff_hot grew from 4.10 to 5.11 us, past the 5 us limit. Magic extracts about 0.26 pF from TIMER to the substrate, almost all of it the area capacitance of D_C's n-well (1919 um2 at 120 aF/um2), which the schematic never had. That is about 20 % more timer capacitance at the same R_T. D_C is now 1440 um2 (32 x 45 um) in both views, which gives 669 ns of on-time at ss_cold and a release of 4.15 us at ff_hot on the extracted detector. A run on the schematic alone now has about 20 % less timer capacitance than the drawn detector.

## Spacing on the drawn blocks

In the detector, the metal 1 of the TIMER contact on D_C's n-well ring came within 0.245 um of D_C's wide anode plate (met1.3b). It now stops 0.28 um clear. In the BigFET, the GATE stub on metal 2 was 0.25 um from the VSS trunk, which is wider than 3 um and needs 0.28 um (m2.3ab in KLayout, met2.3b in Magic). It is now 0.35 um away.

## Gate contacts of the BigFET fingers

At L 0.15 um the kit's nfet_01v8 generator contacts only every other finger at each end, even with both `topc` and `botc` set, so half the fingers were fed from one end. The layout script draws the missing row of poly contacts, so every finger is contacted at both ends.

## One cell definition for identical generator calls

Generator calls with the same parameters share one cell definition, so erasing the drain contacts of one instance erased them in all eight. The layout fault flattens that one instance in place before it removes the contacts of its middle drain stripe.

## Body resistance of the extracted BigFET

With the BigFET extracted, the -2 kV peak at ss_cold fell from 1.73 to 1.06 V. The layout did not cause it. The kit's nfet_01v8 adds a fixed body resistance (rbdb and rbsb, 50 ohm) to every device whatever its width, and Magic extracts 400 fingers where the schematic has eight instances, so the body resistance in the netlist is fifty times lower and the drain junction conducts more. At ss, -40 C with the drain at -1 V, one W 1000 nf 50 device carried 6.45 mA and fifty W 20 devices carried 134 mA. Neither figure stands for the real substrate resistance. The README gives both, and the schematic's 1.73 V is the one to design against.

## Circuit faults that no longer reached the simulation

Once papwell.toml simulated the extracted detector, the two circuit faults (D_P reversed and R_T at a tenth of its length) still patched only the schematic, which the run no longer simulates. Each patch now makes the same slip in the layout script as well, so both views agree and lvs still matches, and the fault's build remakes the detector's netlist from the patched layout.

## Model gate lift 10 % short

The first fit put the detector's capacitance on GATE to ground, measured with DRIVE held as an AC ground, and the model's gate lift under the 300 mV step came out 78 mV against 86.5 mV from the transistors at tt. A side run of the BigFET alone with R_G and the detector's capacitance as lumped parts gave 77.3 mV, and with the extracted detector 85.8 mV. DRIVE rose by 82 mV with GATE, so D_P's junction capacitance couples nothing and DRIVE's own capacitance to VDD adds to C_GD. The detector's AC run now excites DRIVE and GATE together, and the fit lumps DRIVE's capacitances onto GATE. The model then gave 86.5 mV and moved the +2 kV peak from 2.18 to 2.09 V (transistors 2.11 V).

## Model current glitch between integration pieces

The model's 20 us power-up peaked at 3.3 uA against 0.85 uA from the transistors, always at exactly 1 us. The fine-step piece of the integration ended one step short of its end time, so the coarse piece started from a state one step stale. The fine piece now ends on its end time, and the model gives 0.80 uA.

## Model bench lost every figure under the R_T fault

With R_T at a tenth, the clamp turns off after about 300 ns and the +2 kV rail is still rising when the 1 us record ends, so the model's peak and the transistors' peak both lie on the last sample. The bench exited with an error, which voided its on-time too, and signoff counted the fault as a crash, not a catch. A figure that cannot be measured is now left unprinted and named on stderr, so its own row fails as not measured, and only a failed simulation or fit stops the bench. Under the fault the model's on-time is 104 to 421 ns and fails model_on_time at every corner.

## BigFET leakage floor at ss_cold

The model's fit of the BigFET law stopped at ss_cold with a log-current residual of 0.58. Below about 1 nA the block's drain current no longer falls with the gate voltage and grows linearly with the drain voltage (4e-11 A at 0.1 V to 1.3e-9 A at 3.3 V). It looks like ngspice's minimum conductance across the 400 extracted fingers' junctions, which was not checked further. The fit now carries a conductance from drain to source beside the law, as it does for the bleed beside M_P, and the residual at ss_cold is 0.10.

## Forward drop of the reverse diode alone

A row holding the drawn reverse diode alone to 1.0 V at 1.3 A, the figure that the architecture first allocated to the -2 kV path, gave 2.20 to 2.28 V on both the schematic and the extraction. The series resistance that `rs_int` gives each stripe (981 ohm um2 over 120 um2, 8.2 ohm) came to 1.02 ohm for the eight, which alone dropped 1.33 V. The 1 V allocation held only with the BigFET's drain junction sharing the current. The block's own row then held the diode alone to the specification's 3 V, and now holds it to 2.7 V with its counted straps and contacts in the bench (see the next entry).

## Generator placement of the diode array

With `nx` above 1, the kit's pw2nd generator reports a bounding box that covers one stripe only, so a first placement put the eight-stripe array 8.55 um left and 30.43 um up from where the script expected it. The script now places the array by the drawn extent of the selected cell.

## Sweeps under signoff sim

One `signoff sim` call for the TLP and step benches with `--at pulse_current=1` was refused, because `--at` applies to every bench named and the step deck never uses that parameter. Each swept bench now has its own call. The power-up sweep needs its stop time to follow the ramp time, and ngspice's control language cannot read a `.param` expression, so `benches/sweeps/powerup_ramp.sp` puts `.tran 10n {ramp_time + 40u}` in the netlist and only `run` in the control block.

## Sweep and curve scripts that took bad input

Tests of the sweep and curve scripts found four inputs that gave a figure or a table where they should have stopped: a run line naming one figure twice kept the last value, a run folder whose netlist named none of the three cells was labelled "schematic", a cut or empty `curves.json` ended `make curves` in a traceback, and a NaN figure in `curves.json` was written into `doc/curves.md` as "nan". Each now stops with the script's own error.

## The kit clamp's figures

The kit's rail clamp has no TIMER or DRIVE net, so `benches/figures.py ramp` could not read its record, and a bench script that fails one figure prints none. The comparison reads the kit clamp's figures one by one with the same levels and functions (`benches/kitclamp/kit_figures.py`), and a test checks that it gives the same values as `figures.py` on the project's test waveforms. A kit bench with no row still exits 0 when it prints no figure, so the comparison's table script refuses any bench without a figure or a written reason.

## Model input that gave a value where it should have stopped

Tests of the model found inputs that it accepted. Non-finite sweep points were dropped or passed on to SciPy, and an infinite current gave R_T of 0 ohm. A capacitance line without a value, or a log without any, was skipped. A garbled supply or temperature in the bench's environment raised Python's own error. Two GATE capacitors in the clamp's netlist kept only the last, and a points file with a short row ended in a traceback. The bleed check passed a detector without a bleed, with R_B fitted at about 54 Gohm. Each now stops with the model's own error. The bleed must carry at least half of the driver's current with M_P off.

## Timer capacitance fit at ss_cold

The fit of D_C's junction law stopped at ss_cold with a residual of 1.1 % of the largest capacitance, over the 1 % bound. M_P's gate capacitance, which grows as TIMER falls and M_P inverts, shares the TIMER node and bends the curve away from a pure junction. The bound is now 3 %. The model's +2 kV peak there agrees with the transistors within 0.6 %.

## Rail strap capacitor gone from the clamp's netlist

Drawing the reverse diode removed papwell_clamp's rail strap capacitor, and the model bench read both wire loads from that netlist and required both. The bench now requires only the GATE route's capacitor and takes the rail's as zero when it is absent, because every drawn block carries its own.

## Strap figures that left out the contacts

The hand figures of the stress path counted metal squares and took every trunk as fed along its length, which no drawn strap did. Counted cut by cut, the reverse diode's p+ columns (one row of 177 licons a column at 585 ohm each) came to about 0.47 ohm on VSS against the 0.07 ohm stated, and the diode alone then reached 2.99 V at ss_cold against the 3 V limit. The BigFET's trunks, fed from one end, came to about 0.42 ohm a net against 0.037 ohm. Both cells now bring VDD and VSS out as metal 4 straps over the whole cell and step down through via arrays on every stripe. The reverse diode has eight 2.65 x 58 um stripes with three licon rows on each inner p+ column (0.191 ohm on VSS, 0.058 ohm on VDD), and the BigFET has 55 stacked licon and mcon pairs on every source and drain stripe (0.024 ohm a net). Each figure is written beside its straps in the layout script, and the block benches and papwell_clamp carry it as kit metal 4 resistors.

## Local interconnect between offset cuts

The generators place licon and mcon arrays at their own pitches (0.34 and 0.36 um), so a cut pair can sit up to 0.18 um apart and li carries the current sideways between them. The BigFET's source and drain stripes are redrawn as stacked licon and mcon pairs. The reverse diode's p+ columns are drawn by hand the same way. Its n+ plates keep the generator's arrays, and the li landing is counted as one square a licon (0.0013 ohm in all).

## Untapped BigFET array

The BigFET's body reached VSS only through the outer ring, under an array 24.5 um wide. Each row is now two generator instances of 26 and 24 fingers with a p+ tap column between them, so no finger is more than 7.7 um from a tap.

## One cut stack on DRIVE

Under -2 kV the deep n-well's junction to the substrate (D_N) conducts from VSS into DRIVE, and the only path from the deep n-well's ring to DRIVE was one mcon and via1 stack with li around the ring. With D_N put back on the whole clamp the junction carries under 0.1 mA at -2 kV, but with VSS 2.7 V above VDD, the reverse diode's own allocation, it carries 74 mA at ss_cold and 100 mA at ff_hot (`make side-runs`). The ring now has metal 1 over it and a via1 array of 152 cuts into a DRIVE plate on metal 2, and M_P's drain stripes take 57 via1 cuts, so every cut stays under 2 mA and every strap under 35 mA/um at 100 mA.

## D_N with its perimeter

The side run with D_N put back stopped at 91 ns of the -2 kV pulse ("timestep too small" at the sense source beside the junction), the stall that the kit's diodes show at their sidewall knee. D_N goes back with its area alone, as every diode of the design does.

## Bipolar side bench after D_N left the schematic

`make parasitics` cut D_P out of the detector's schematic and moved the deep n-well junction onto its own node, and stopped at its netlist check once D_N had left the schematic. The bench now adds the junction itself, at the drawn 690 um2, to each cut netlist.


## Model of the BigFET under negative stress

The model's -2 kV peak was 2.22 V against the transistors' 0.98 V at tt, because its BigFET law ran forward only and was fitted from 0.1 to 3.3 V on the drain. At the -2 kV peak the BigFET's drain junction and its reversed channel carry most of the current. The law is now symmetric in drain and source, with its drain junction, and is fitted to a forward sweep out to 5 V and a reverse sweep together. Fitting the forward sweep alone at ff_hot left a residual of 0.39, because the hot junction's reverse current (about 1.1 nA) is a flat floor that the leakage conductance cannot follow. One junction law over both sweeps brought it to 0.16.

## Timer capacitance fit in a wrong minimum

With TIMER's bias points reaching -0.4 V for the negative pulse, the junction fit settled in a wrong minimum, because the law's forward clamp at half the built-in voltage fell inside the data. The fit now starts the built-in voltage at 1.5 V.

## Model figures that left the fitted range

Under the R_T fault the +2 kV record leaves the range of the block sweeps, and a bench that stops on the refusal was counted by signoff as a crash, not as a caught fault. A figure whose record leaves the range is now left unprinted, so its own row fails as not measured, and the model's on-time under the fault is still printed.

## Slow capacitance runs on the BigFET

Each AC point on the 400 extracted fingers took about 0.1 s, and the gate and drain capacitance grid over both biases needed hundreds. The gate and the drain are now excited together a quarter period apart, which gives both capacitances from one run, on a grid of 110 points.

## Block runs without the sign-off's ngspice settings

Scratch block runs made without signoff's `.spiceinit` (`ngbehavior=hsa`, `numdgt=10`) differed from the bench's by up to 13 % on small reverse currents and moved the model's +2 kV peak from 2.170 to 2.158 V. Scratch runs copy that file.

## Pad zap modes worst at ff_hot

The pad diodes were first sized at ss_cold, the worst corner when the pad-ring bus is taken as a fixed 0.25 ohm. papwell_pad writes each bus as kit metal 4, which follows the resistor corner and the temperature: 0.156 ohm a rail at ss_cold, 0.256 at tt, 0.244 at ss_hot and 0.379 at ff_hot. At ff_hot the two buses alone take 0.98 V of the 4.5 V at 1.3 A, and PS and ND are worst there (4.584 and 4.600 V with the drawn pair, against 4.146 and 4.205 V at ss_cold). Three ways out were tried in ngspice runs of copies of the pad level (on 2026-12-24, with the extracted clamp and the drawn cell's counted straps, not kept in the project):

- Larger diodes. PS holds 4.5 V at ff_hot from about 1650 um2 of D_UP (4.451 V at 1800 um2) and ND from about 1850 um2 of D_DN (4.434 V at 2000 um2). That pair loads PAD with about 3.0 pF against pad_capacitance's 2.5 pF and needs about 6200 um2 against paddiodes_area's 5000 um2.
- A lower clamp voltage. Two BigFETs in parallel (16000 um) brought PS to 4.441 V and ND to 4.458 V at ff_hot, but the stronger BigFET pulls the supply of the detector_gate bench lower, and GATE 500 ns into the ramp falls to 0.686 V at ss_cold against detector_gate_drive's 0.70 V. Widening M_P from 60 to 80 um moved GATE by under 1 mV, because DRIVE already sits within 55 mV of VDD there and 0.67 V of the deficit is D_P's drop. A larger D_P would lower that drop at the cost of the standby headroom that standby_driver_headroom holds.
- The buses themselves are the integrator's, so `make pad-bus` gives the largest bus per rail for which PS and ND hold at ss_cold and ff_hot, and the datasheet states it.

pad_ps_peak and pad_nd_peak are therefore met at tt, ss_cold and ss_hot and missed at ff_hot, and stand in the pending list with their figures. `make crossings` finds them worse still where slow transistors meet high metal resistance: 4.727 and 4.743 V at ss, 85 C with res high.

## Pad wiring capacitance

The first drawing of the pad pair used four stripes a diode, stacks along the full length of every stripe and column as in the reverse diode, and the rail straps at the outer ends. PAD carried 111 fF of wiring capacitance, against about 80 fF that pad_capacitance leaves beside the junctions. Magic counts about 0.13 to 0.17 fF for each micrometre of stripe edge, mostly fringe between one net's li and metal 1 and the other net's diffusion and well, and wider contact margins hardly lower it. Each diode is now three wide stripes with the pad metal kept in their middle, narrower D_DN fingers and rail stacks kept 1 um inside their columns, which gives 74.8 fF. The wide stripes also cut D_UP's sidewall to 272 um of perimeter.

## Pad rails fed from one end

With the rail straps at the outer ends of the cell, VDD and VSS counted 0.107 and 0.126 ohm, because each column's stack carried its current the full length of the diode. The rail straps now cross the middle of their own diode, which halves the run: 0.068 and 0.083 ohm. The ring rows were still fed on 0.95 um of metal 1 alone, 11 mV at the farthest VDD contact, and now carry metal 2 and 3 plates. Narrowed VDD stacks left too few via3 cuts (0.010 ohm), so metal 3 is widened to the full column under the strap (0.0055 ohm).

## Pad cell DRC on the first drawing

The generator's li overhangs a stripe's end by 0.02 um and left slivers once the margins were cleared, so the clear now runs past the stripe ends. Contacts reached the ends of the ring rows (licon.7, li.5) and now start at least 0.12 um inside. The 15 um pad metal 1 sat 0.26 um from the ring's metal 1 against 0.28 um, so the ring's metal 1 enclosure is smaller.

## Two sign-off runs of one configuration at once

Two `signoff sim` runs of papwell.toml started together interfered: one run's folder vanished and the other reported a different pad_nd figure (4.243 V at ss_cold against 4.205 V alone). Runs of one configuration are made one after another.

## Reverse fit of the pad diodes

The first reverse fit of D_UP and D_DN used only the points at least 0.2 V reversed and left out the exponential tail, which is still about 0.9 % of the current there at 85 C, so a synthetic curve's saturation current came back 0.33 % off. The reverse law is now Is (exp(V / n Ut) - 1) + G V, with n Ut from the forward law, and recovers the known curve exactly.

## Bleed stack with no diffusion resistance

The first schematic of B_P set nrd and nrs to 0 on the fifty pfets. The standby power-up then stopped with "Timestep too small" on an inner node of the stack or on the supply branch in 56 of 124 runs (most mismatch samples at ss_hot and ff_hot, nine at tt). Two runs that failed passed with a tighter reltol, so the setting, not the circuit, was at fault. With nrd and nrs set to the 0.25 squares that each device holds of its uncontacted shared diffusion, and the perimeter counted with the gate edge as the kit's models expect, every run converged. Magic's netlist of the drawn stack carries no nrd or nrs, so it takes ngspice's default of one square and converges too.

## Bleed stack taken as a conductance in the model

When R_B became the pfet stack B_P, the model still fitted the bleed as a conductance beside M_P in the driver sweep at 3.3 V and gave it res_xhigh_po's temperature coefficient. The stack's current rises with about the square of the supply, so the model's standby current on the schematic was 150.5 nA at tt against the transistors' 27.8 nA, and 155.7 nA at ss_cold against 15.0 nA. The bleed now has its own law, the stack taken as one long pMOS from VDD with its gate on VSS, fitted at each corner to operating points of the detector with M_P and D_P held off. M_P is fitted to what that law leaves of the driver sweep, and its residual at tt fell from 0.24 to 0.11. The model's standby at tt is 28.1 nA.

Without the linear bleed the model no longer held DRIVE at VDD under -2 kV, and DRIVE rose past the 0.1 V above the supply to which M_P had been swept, so the -2 kV record left the fitted range. The transistors carry DRIVE up to 0.64 V above VDD there with GATE, with either bleed. The bleed's law now includes DRIVE's p+ junction in the VDD well, which holds DRIVE about 0.2 V above VDD in the model, and M_P is swept with DRIVE up to 0.6 V above the supply, with its body coefficient fitted.

## Clamp rail stacks drawn as single cuts

The first drawing of papwell_clamp painted the detector's rail stacks as rows of 0.2 um via2 and via3 squares. Magic's DRC gave 422 errors (via2.1a and via3.1 plus their enclosures), because in Magic's SKY130 technology a via is painted as the whole contact area and the cuts are generated when the GDS is written. The stacks are now painted as one via rectangle a layer, and the cut counts in the layout script were taken from the written GDS (1560 via1 and 988 via2 and via3 on VSS).

The VDD stack then stood on the east part of the detector's 0.5 um metal 2 line, 1 um short of M_P's source via1, where D_N's current under -2 kV enters the line. That current would have run along the line at up to 200 mA/um, over the 50 mA/um rule for metal 2, and into the first few via2. The via2 row now starts over those via1, and a metal 3 plate of 3.3 um carries the current sideways to 336 via3.

## GATE load estimated at 40 fF

Before papwell_clamp was drawn, the leaf-level clamp carried an estimated 40 fF for about 200 um of metal 2 between the detector and the BigFET. The drawn route is 5 um of metal 2 and 84 um of metal 3, and the assembled extraction gives it 30.9 fF beyond the leaves' own GATE capacitance. The leaf-level decks now carry that figure, and `make gate-load` fails when it drifts by more than 5 % from the build. The change moved no figure of the CI run by more than one unit of its last printed digit.

## LEF written into the PDK

A trial `lef write` to `../lef/papwell_paddiodes.lef` from a folder with no `../lef` found a folder of that name along Magic's cell search path and wrote the abstract into the PDK's `libs.ref` tree, where it was deleted again. Magic also writes nothing, and still exits 0, when an option is misspelt. `layout/abstract.tcl` therefore makes the folder first, and exits 1 when no file was written.

## LEF of the pad cell offset from its GDS

The first LEF of papwell_paddiodes had ORIGIN 34.11 41.39, because the cell was drawn about its centre. A place-and-route run that merged the GDS by FOREIGN put the drawn metal 34.11 and 41.39 um off the LEF's pins. The cell is now moved so that its lower-left corner is at the origin before the GDS and the LEF are written, and papwell_clamp is drawn from the origin.
