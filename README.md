# Papwell

Papwell is a 1.8 V power-rail ESD clamp for the always-on domain of a SKY130 microcontroller. A wide nfet_01v8 (the BigFET) sits between VDD and VSS, and a diode-inserted RC detector turns it on for about a microsecond when VDD rises in nanoseconds, as under human-body-model stress, while it stays off through a normal power-up. A kit diode from VSS to VDD carries negative stress. The detector follows the diode-inserted ESD detection circuit of C.-T. Yeh and M.-D. Ker, "Power-Rail ESD Clamp Circuit With Ultralow Standby Leakage Current and High Area Efficiency in Nanometer CMOS Technology" (IEEE Transactions on Electron Devices, 2012), Section III.

In standby the timer node TIMER sits at VDD, so the trigger driver M_P has no gate drive. A series diode D_P between M_P's drain (DRIVE) and the BigFET gate (GATE) takes a few hundred millivolts, so that no detector transistor sees the full rail. A bleed B_P, a stack of fifty long pfets held on by VSS, feeds DRIVE about 28 nA (28.5 nA of standby at tt on the extracted layout in the CI run of Results) and sets that drop, and R_G holds GATE at VSS. When VDD steps up faster than the timer can follow, M_P conducts and charges GATE through D_P until TIMER has recovered to within M_P's threshold of VDD.

```
VDD ──┬───────────┬──────────────┬──────────────────┬───────────┬──
      R_T         M_P (S, body)  B_P                │ drain     │ cathode
      │           │              │                  │           │
TIMER ├───────────┤ gate         │        BigFET ───┤ gate      D_R
      D_C         │ drain = DRIVE├──┐               │ source    │ anode
      │           D_P (anode, p-well and deep n-well on DRIVE)  │
      │           │ cathode = GATE                  │           │
      │           ├── R_G ──┐                       │           │
VSS ──┴───────────┴─────────┴───────────────────────┴───────────┴──
```

The clamp has two ports, VDD and VSS. Every cell shares the substrate with VSS.

Each I/O pad of the domain gets a diode pair, papwell_paddiodes, which returns the stress between the pad and either rail through the clamp. D_UP takes the pad above VDD and D_DN takes it below VSS. Between the pad cells and the clamp runs the integrator's pad-ring bus, which papwell_pad models at 0.25 ohm a rail.

```
         rail bus (0.25 ohm)
VDD ──┬──────/\/\/──────────┬────────
      │ cathode (n-well)     │
      D_UP                   │
      │ anode (p+)           papwell_clamp
PAD ──┤                      │
      │ cathode (n+)         │
      D_DN                   │
      │ anode (substrate)    │
VSS ──┴──────/\/\/──────────┴────────
         rail bus (0.25 ohm)
```

papwell_clamp is the hard cell that an integrator places, one for each group of pads on a rail pair. Its leaves stand in one column under two metal 4 straps that run its whole height, VSS on the west and VDD on the east, and GATE runs up a channel beside the detector.

```
 x = 0          29.1   30.1          59.3 um
   ┌─────────────┬─┬─────────────┐  296.9
   │ VSS strap   │ │ VDD strap   │
   │ papwell_rdiode, turned 90   │  reverse diode
   ├─────────────┴─┴─────────────┤  263.7
   │      ┌──────────────┐       │
   │      │ papwell_     │       │  BigFET, its own VSS and
   │      │ bigfet       │       │  VDD straps under the cell's
   │      │              │       │
   │      └┬─────────────┘       │  79.4
   │ ┌─────┘ GATE, metal 3       │
   │ │ ┌─────────────────────────┤  77.4
   │ │ │ papwell_detector        │  detector, D_P's deep
   │ │ │                         │  n-well at the south end
   │ └─┤ GATE pin                │
   └───┴─────────────────────────┘  0
```

| cell | views | ports | contents |
|---|---|---|---|
| papwell_detector | xschem schematic, Magic layout | VDD GATE VSS | R_T, D_C, M_P, D_P, R_G, B_P |
| papwell_bigfet | xschem schematic, Magic layout | VDD GATE VSS | eight nfet_01v8 of 1000 um at L 0.15 um |
| papwell_rdiode | xschem schematic, Magic layout | VDD VSS | eight diode_pw2nd_05v5 stripes |
| papwell_clamp | hand-written SPICE, xschem symbol and schematic, Magic layout, LEF | VDD VSS | the three cells with the GATE route, under two metal 4 rail straps |
| papwell_clamp_leaves | hand-written SPICE beside the benches | VDD VSS | the three cells with the counted strap resistance of the BigFET and the reverse diode and the GATE route's extracted load, for the leaf-level decks |
| papwell_paddiodes | xschem schematic and symbol, Magic layout, LEF | PAD VDD VSS | D_UP and D_DN, three stripes each |
| papwell_pad | hand-written SPICE | PAD VDD VSS | papwell_clamp_leaves, papwell_paddiodes with its counted straps, and the rail buses as kit metal 4 |

| device | kit device | size |
|---|---|---|
| R_T | res_xhigh_po_0p35 | four segments of 60 um, each folded in four legs |
| D_C | diode_pd2nw_05v5, reverse biased | 1440 um2 (32 x 45 um) |
| M_P | pfet_01v8 | W 60 um in six fingers, L 0.25 um |
| D_P | diode_pw2nd_05v5 in an isolated p-well, deep n-well on DRIVE | 500 um2 (25 x 20 um) |
| R_G | res_xhigh_po_0p35 | 7 um, about 50 kohm |
| B_P | pfet_01v8, gates on VSS, bodies on VDD | fifty in series, W 0.42 um, L 7.9 um |
| BigFET | nfet_01v8 | 8 x 1000 um, 20 um fingers, L 0.15 um |
| D_R | diode_pw2nd_05v5 | eight stripes of 2.65 x 58 um, 1230 um2 |
| D_UP | diode_pd2nw_05v5, anode on PAD, n-well on VDD | three stripes of 15.82 x 29.5 um, 1400 um2 |
| D_DN | diode_pw2nd_05v5, cathode on PAD, anode the substrate on VSS | three stripes of 13.5 x 39.5 um, 1600 um2 |

The deep n-well's junction to the substrate (D_N) is not in the netlist, because the kit has no layout device for it. The extraction carries its wiring capacitance on DRIVE. `make side-runs` puts it back on the whole extracted clamp (`doc/side_runs.md`, 2026-12-24). Under -2 kV it conducts less than 0.1 mA and leaves the peak unchanged, but with VSS 2.7 V above VDD, the reverse diode's own allocation, it carries 74 mA at ss_cold and 100 mA at ff_hot from VSS into DRIVE and on through M_P's drain junction. DRIVE's cuts and metal are sized for that current.

## Layout

The leaves and the pad diodes are drawn by the Magic scripts `layout/papwell_detector.tcl`, `layout/papwell_bigfet.tcl`, `layout/papwell_rdiode.tcl` and `layout/papwell_paddiodes.tcl` with the kit's device generators, placed and strapped by hand, and `layout/papwell_clamp.tcl` places the three leaves from their GDS as one cell. `make layout` builds every GDS into `build/gds` and the LEF abstracts of the two hard cells, papwell_clamp and papwell_paddiodes, into `build/lef` (`layout/abstract.tcl`, Magic's `lef write`). Each cell has a configuration of its own (`signoff/papwell_clamp.toml`, `signoff/papwell_detector.toml`, `signoff/papwell_bigfet.toml`, `signoff/papwell_rdiode.toml`, `signoff/papwell_paddiodes.toml`), in which it is clean in DRC (the kit's KLayout deck and Magic's full rules) and matches its netlist in LVS, and the hard cells' LEF passes the lef check.

| cell | size | area | limit |
|---|---|---|---|
| papwell_clamp | 59.3 x 296.9 um | 17595 um2 | 25000 um2 |
| papwell_detector | 55.6 x 77.4 um | 4297 um2 | 6000 um2 |
| papwell_bigfet | 29.8 x 182.3 um | 5441 um2 | 15000 um2 |
| papwell_rdiode | 33.2 x 59.3 um | 1967 um2 | 2000 um2 |
| papwell_paddiodes | 68.2 x 73.0 um | 4981 um2 | 5000 um2 |

papwell_clamp stands the detector at the foot of one column, with D_P's deep n-well at the end away from the BigFET, then the BigFET, then the reverse diode turned by 90 degrees so that its VSS half lies on the west. Two metal 4 straps of 29.1 um run the whole height, VSS on the west and VDD on the east, and take in the BigFET's and the reverse diode's own straps, so the counted figures of both leaves start where the rail lands. The detector's VDD line comes up through 48 via2 and a metal 3 plate with 336 via3, and its ground through a plate of about 1000 cuts of each via, both sized for D_N's 100 mA under -2 kV. GATE leaves the detector's west edge on metal 2 and runs 84 um up a metal 3 channel beside it to the BigFET's gate pin. The extraction of the whole cell gives that route 30.9 fF, which the leaf-level decks carry (`benches/papwell_clamp_leaves.spice`, checked against the build by `make gate-load`). `spice/papwell_clamp.spice` holds the three instances alone and is what the cell's LVS compares. The whole cell is simulated from `build/sim/papwell_clamp.spice`, Magic's flat netlist with the diode settings of all three leaves' schematics.

The BigFET stacks eight rows of 50 fingers in one column. Each row is two generator instances of 26 and 24 fingers with a p+ tap column on VSS between them, so no finger is more than 7.7 um from a tap, and a p+ guard ring on VSS surrounds the array. Every source and drain stripe carries 55 stacked licon and mcon pairs and goes up through via1 to metal 2 bands, which are doubled on metal 3. VSS and VDD come out as two metal 4 straps along the whole column, VSS on the west (15.2 um wide) and VDD on the east (13.1 um), and GATE as a metal 3 pin at the south-west corner. Every finger's gate is contacted at both ends.

The reverse diode is eight generator stripes of 2.65 x 58 um with hand-drawn p+ columns between them, three licon rows on each inner column, inside a p+ ring on VSS. Metal 1, 2 and 3 run over every column and stripe, joined by via arrays along their length, up to two metal 4 straps across the whole cell, VDD over the north half and VSS over the south. Three layouts were weighed within the 2000 um2 (eight, six or four stripes). Fewer, wider stripes gain 70 to 120 mV in the model only because the kit's `rs_int` scales with area alone, while in silicon the current crowds to the stripe edges that face the p+, so the eight stripes keep the old edge length of 928 um.

The pad diodes sit one above the other, D_UP in its n-well on the north side and D_DN on the south, with the n-well's n+ ring on VDD and D_DN's p+ ring on VSS side by side across the middle as a double ring. Each diode is three generator stripes running north to south, with hand-drawn tap columns between them (12 licon rows along each of D_UP's n+ columns, 19 along each of D_DN's p+ columns). Three metal 4 straps cross the whole width: PAD over the double ring, where the fingers of both diodes meet it, and VDD and VSS across the middle of their own diode, so that no column carries its current more than half the diode's length. PAD's metal stays in the middle of its stripes and the rail stacks stay 1 um inside their columns, because PAD's capacitance to the rails is what limits the pad row most: PAD carries 74.8 fF of wiring in Magic's extraction of the CI run's build (53.6 fF to VDD, 21.3 fF to VSS), and the three wide stripes of each diode keep the drawn sidewalls to 272 and 318 um of perimeter. The kit's diode model has no lateral well resistance, so it does not see that D_UP's 15.8 um stripes crowd their current toward the n+ columns.

In the detector, D_C takes the north-west corner and B_P the east side. D_P sits in its deep n-well ring in the south-west corner, with M_P, R_G and R_T beside it, so TIMER and GATE stay short. B_P is painted rather than generated, because the kit's generator contacts every finger: ten p+ strips of W 0.42 um in one n-well on VDD run under five poly gates of L 7.9 um that cross all ten, so each strip holds five devices in series on one diffusion with no contact between them. The strips are joined at alternate ends by li, the gates by a poly spine on the west side that goes up to the ground ring, and the stack covers about 8 x 42 um where R_B took about 27 x 52 um. The deep n-well's ring carries metal 1 and lands through 152 via1 cuts on a DRIVE plate of metal 2 that reaches M_P's drains. GATE leaves on metal 2 at the west edge and VDD at the east edge.

![papwell_clamp](doc/img/papwell_clamp.png) ![papwell_detector](doc/img/papwell_detector.png) ![papwell_bigfet](doc/img/papwell_bigfet.png) ![papwell_rdiode](doc/img/papwell_rdiode.png) ![papwell_paddiodes](doc/img/papwell_paddiodes.png)

Magic's netlist of a drawn kit diode does not simulate in ngspice (tool notes on drawn kit diodes). The detector, the reverse diode and the pad diodes are therefore simulated from `build/sim/papwell_detector.spice`, `build/sim/papwell_rdiode.spice` and `build/sim/papwell_paddiodes.spice`, which `layout/diode_settings.py` makes in the build from Magic's netlists by giving each kit diode the schematic's zero perimeter and series resistance (`doc/failures.md`). The same script writes the pad diodes' drawn perimeters alone as `build/sim/papwell_paddiodes_sidewalls.spice` (kit diodes of a thousandth of a square micrometre and the drawn perimeter), which the capacitance bench hangs beside the simulated cell.

### Current path

The extraction carries capacitance only, so the resistance of the stress path is counted by hand, cut by cut at the kit's per-cut values and by squares, from each cell's metal 4 port straps to the contacts of its farthest finger or stripe. Each figure is written beside its straps in the layout script. The block benches (bigfet_sink, rdiode_forward, paddiodes_forward), `benches/papwell_clamp_leaves.spice`, which every leaf-level clamp bench includes, and `spice/papwell_pad.spice`, which every pad bench includes, carry it in series as kit metal 4 resistors, which follow the kit's resistor corners and temperature (about 0.6 times the typical figure at ss_cold and 1.5 times at ff_hot).

| net | counted before | counted now | of which cuts | largest share |
|---|---|---|---|---|
| BigFET VDD | 0.42 ohm (0.037 stated) | 0.024 ohm | 0.019 ohm | licon to n+, 55 a stripe |
| BigFET VSS | 0.42 ohm (0.037 stated) | 0.024 ohm | 0.019 ohm | licon to n+, 55 a stripe |
| reverse diode VSS | 0.47 ohm (0.07 stated) | 0.191 ohm | 0.155 ohm | licon to p+, 3906 in all |
| reverse diode VDD | 0.075 ohm (0.055 stated) | 0.058 ohm | 0.025 ohm | metal 4 strap, 0.021 ohm |
| pad diodes PAD, D_UP side | | 0.0735 ohm | 0.0575 ohm | licon to p+, 0.0504 ohm |
| pad diodes PAD, D_DN side | | 0.0522 ohm | 0.0241 ohm | pad fingers, 0.0255 ohm |
| pad diodes VDD | | 0.0677 ohm | 0.0549 ohm | licon to n+, 0.0407 ohm |
| pad diodes VSS | | 0.0830 ohm | 0.0738 ohm | licon to p+, 0.0656 ohm |

The earlier figures took every trunk as fed along its length, which no drawn strap did, and left out the contacts. The BigFET's "before" figure is its old layout recounted the same way with the trunks fed from one end. Only one pad diode conducts at a time, so papwell_pad carries PAD at the larger D_UP side, and paddiodes_forward carries each side at its own figure. A single extraction of the drawn pad cell with KLayout's resistance extractor (`klayout.pex`), made once while it was drawn and not kept in the project, gave 0.058, 0.024, 0.051 and 0.072 ohm for the four pad nets, each below its hand count.

Metal is held to a quarter of the adiabatic melting density of the 1.3 A pulse, and every cut to 10 mA. No li carries the stress current sideways, except the reverse diode's n+ plates, where the generator's licon and mcon arrays lie up to 0.18 um apart (counted as one li square a licon, 0.0013 ohm in all).

| layer | rule at 1.3 A | BigFET, worst | reverse diode, worst | pad diodes, worst |
|---|---|---|---|---|
| metal 1 | 50 mA/um | 5.8 mA/um | 10.5 mA/um | 12 mA/um |
| metal 2 | 50 mA/um | 17 mA/um | 10.5 mA/um | 15 mA/um |
| metal 3 | 120 mA/um | 17 mA/um | 28 mA/um | 32 mA/um |
| metal 4 | 120 mA/um | 99 mA/um, fed from one end | 44 mA/um, fed from one end | 19 mA/um, fed along its length |
| any cut | 10 mA | 0.23 mA (via3) | 0.56 mA (via3) | 2.1 mA (via3) |

The metal 4 straps of papwell_clamp are where the rails must land, along the BigFET's length (79.4 to 261.7 um above the cell's south edge), because a strap fed from one end of the cell adds about 0.15 ohm along the BigFET. The datasheet's Integration section gives the widths at 1.3 A and the number of pads one clamp serves. The pad diodes' straps are 6 um tall and would carry 217 mA/um if fed from one end, so PAD, VDD and VSS must each land on their strap along its length, and a pad-ring rail that feeds the cell from one side must bring at least 11 um of metal 4 (1.3 A at 120 mA/um).

## Results

Every figure is untrimmed and comes from ngspice with the kit's models. The rows of the clamp are judged with all three cells extracted from their layouts (capacitance only) and the counted strap resistance of the BigFET and the reverse diode in series. Worst is the worst value over the locked corners tt, ss_cold, ss_hot and ff_hot. Every figure of the tables below is from the sign-off run of `.ci/run` in a fresh clone of 41a9091 with an empty HOME on 2026-12-24 (`make test`: pytest, the GATE load check, then `signoff run` on every configuration), which took 1114 s. The leaf-level decks carry the GATE route's 30.9 fF from the assembled extraction there, in place of the 40 fF estimated before, and against the CI run of 1773737, which still had the estimate, no figure of the tables moved by more than one unit of its last printed digit. The datasheet, `doc/datasheet.md`, gives every figure with its conditions, the curves, the power-up ramp and the comparison with the kit's own rail clamp.

| row | limit | worst | at | source |
|---|---|---|---|---|
| clamp_typical, +2 kV peak at tt | at most 4.5 V | 2.11 V | tt | extracted layout, CI run |
| hbm_pos_peak, +2 kV peak | at most 4.5 V | 2.28 V | ss_cold | extracted layout, CI run |
| hbm_neg_peak, -2 kV peak | at most 3 V | 1.09 V | ss_cold | extracted layout, CI run |
| ramp_on_time, 10 mA window on a 10 ns ramp | at least 500 ns | 668 ns | ss_cold | extracted layout, CI run |
| ramp_release, below 1 mA after the ramp | at most 5 us | 4.15 us | ff_hot | extracted layout, CI run |
| powerup_current, 20 us power-up | at most 100 uA | 0.99 uA | ff_hot | extracted layout, CI run |
| step_gate_lift, 300 mV step in 1 ns | at most 300 mV | 88.9 mV | ff_hot | extracted layout, CI run |
| step_recovery, within 1 uA of standby | at most 2 us | 0.041 us | ff_hot | extracted layout, CI run |
| standby_typical | at most 300 nA | 28.5 nA | tt | extracted layout, CI run |
| standby_mismatch, 30 fixed-seed samples | at most 300 nA | 28.6 nA | tt, sample 6 | extracted layout, CI run |
| standby_fast_hot | at most 40 uA | 67.4 nA | ff_hot | extracted layout, CI run |
| model_agreement, model against transistors under +2 kV | at most 10 % | 0.52 % | ff_hot | model and extracted layout, CI run |
| hbm_pos_stretch, +2 kV peak at tt (stretch) | at most 4.0 V | 2.11 V | tt | extracted layout, CI run |
| standby_driver_headroom (project row), M_P's voltages below the rail | at least 150 mV | 173.8 mV | ss_hot | extracted layout, CI run |
| standby_driver_headroom_mismatch (project row), the same on 30 fixed-seed samples | at least 150 mV | 173.6 mV | ss_hot, sample 24 | extracted layout, CI run |
| standby_tt_bleed (project row), standby on 30 fixed-seed samples | at most 40 nA | 28.6 nA | tt, sample 6 | extracted layout, CI run |
| standby_tt_bleed_stretch (project row, stretch) | at most 20 nA | 28.5 nA, missed | tt | extracted layout, CI run |
| standby_ff_hot_bleed (project row) | at most 100 nA | 67.4 nA | ff_hot | extracted layout, CI run |
| model_on_time (project row), the model's 10 mA window without R_T's temperature coefficient | at least 500 ns | 671 ns | ss_cold | model, CI run |
| model_neg_agreement (project row), model against transistors under -2 kV | at most 10 % | 0.89 % | ff_hot | model and extracted layout, CI run |
| model_pad_agreement (project row), model against transistors in PS mode | at most 10 % | 0.75 % | ff_hot | model and extracted layout, CI run |

The pad rows are judged on papwell_pad, the clamp and the pad diodes extracted, with the 0.25 ohm buses and the counted straps of both cells, in the same run.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| pad_ps_peak, PAD to VSS under +2 kV on PAD | at most 4.5 V | 4.330 V | 4.146 V | 4.271 V | 4.584 V, missed |
| pad_nd_peak, VDD to PAD under -2 kV on PAD | at most 4.5 V | 4.363 V | 4.205 V | 4.277 V | 4.601 V, missed |
| pad_pd_peak, PAD to VDD under +2 kV on PAD | at most 3 V | 1.857 V | 1.796 V | 1.833 V | 1.931 V |
| pad_ns_peak, VSS to PAD under -2 kV on PAD | at most 3 V | 1.891 V | 1.855 V | 1.840 V | 1.948 V |
| pad_capacitance, PAD at VDD/2 with the drawn sidewalls (stretch 2 pF) | at most 2.5 pF | 2.393 pF | | | |
| pad_leakage, PAD at 0 V and at VDD | at most 100 nA | | | | 0.68 nA |

PS and ND miss at ff_hot. There the buses, kit metal 4 at the high resistor corner and 85 C, read 0.379 ohm a rail and take 0.98 V of the peak, against 0.40 V at ss_cold. Both rows stand in the pending list with three recorded attempts (`doc/failures.md`, Pad zap modes worst at ff_hot), and `make pad-bus` states the bus that holds them (`doc/pad_bus.md`, 0.1 ohm a rail).

The step bench also prints the settle time to within 0.1 uA of the settled current, which has no row: 1.32 us at ss_cold to 1.41 us at ff_hot in the same run. With R_B these were 1.12 to 1.25 us, and the recovery 0.012 us. B_P is the only change, and its inner nodes settle through the stack's own high resistance.

The drawn cells' own rows are from the same CI run (the runs of `signoff/papwell_detector.toml`, `signoff/papwell_bigfet.toml`, `signoff/papwell_rdiode.toml`, `signoff/papwell_paddiodes.toml` and `signoff/papwell_clamp.toml`), on their extracted layouts at tt, ss_cold and ff_hot, and papwell_clamp's at all four locked corners. The BigFET's and the reverse diode's benches carry their counted strap resistance.

| row | limit | worst | at |
|---|---|---|---|
| detector_area | at most 6000 um2 | 4297 um2 | |
| detector_gate_drive, GATE 500 ns into the 10 ns ramp, BigFET as the load | at least 0.70 V | 0.712 V | ss_cold (its only corner) |
| detector_gate_sink, BigFET current at the same instant | at least 10 mA | 18.5 mA | ss_cold |
| bigfet_area | at most 15000 um2 | 5441 um2 | |
| bigfet_sink_drain, drain voltage at 1 A with the gate at the supply | at most 1.0 V | 0.186 V | ff_hot |
| rdiode_area | at most 2000 um2 | 1967 um2 | |
| rdiode_forward_drop, the reverse diode alone at 1.3 A | at most 2.7 V | 2.39 V | ff_hot |
| paddiodes_area | at most 5000 um2 | 4981 um2 | |
| paddiodes_forward_drop, the larger of D_UP's and D_DN's drops at 1.3 A | at most 2.2 V | 1.94 V | ff_hot |
| clamp_area | at most 25000 um2 | 17595 um2 | |
| clamp_hbm_pos_peak, +2 kV peak on papwell_clamp extracted whole | at most 4.5 V | 2.285 V | ss_cold (tt 2.112, ss_hot 2.154, ff_hot 1.927 V) |

detector_gate_drive reads GATE at an instant when VDD is set by the 10 ohm source, so a stronger BigFET pulls GATE lower while it sinks more current. detector_gate_sink is the figure that carries the meaning. The reverse diode's worst corner is ff_hot because the kit's metal resistor there reads about 1.5 times its typical value.

Every configuration but papwell gave SIGNOFF PASS in that run. papwell gave SIGNOFF OPEN, because pad_ps_peak and pad_nd_peak miss at ff_hot and stand in the pending list. Every planted fault was caught. D_P reversed left at most 125 ns of on-time, R_T at a tenth gave 87 ns of on-time at ss_cold and a model on-time of 83 to 492 ns over the four corners, the BigFET finger without drain contacts failed lvs, and D_UP reversed drew 1.16 mA from PAD at ff_hot against pad_leakage's 100 nA. `signoff run --release` was not run on this change.

| configuration | signoff run |
|---|---|
| papwell_bigfet | SIGNOFF PASS |
| papwell_detector | SIGNOFF PASS |
| papwell_rdiode | SIGNOFF PASS |
| papwell_paddiodes | SIGNOFF PASS |
| papwell_clamp | SIGNOFF PASS |
| papwell | SIGNOFF OPEN (pad_ps_peak and pad_nd_peak pending) |

## Behavioural model

`model/` holds the behavioural model: the device laws of the BigFET (a channel symmetric in drain and source, with its drain junction), M_P, D_P, D_R, R_T, R_G, the bleed, C_T(V), C_G(V) and C_GD, and the counted strap resistances, fitted at each corner to block simulations of the three extracted cells and integrated as a network of VDD, TIMER and GATE. It refuses a state outside the ranges of its block sweeps. The command bench `model` fits it, runs its +2 kV and -2 kV pulses beside the transistor decks of both HBM rows on the same netlist, and prints the signed errors and the model's own figures, all without res_xhigh_po's temperature coefficient, which ngspice drops. With the coefficient the model gives the datasheet's estimates of clamp voltage against current, standby current, on-time and release against temperature, and gate lift against step amplitude (`make curves`).

| corner | +2 kV, transistors | +2 kV, model | error | -2 kV, transistors | -2 kV, model | error |
|---|---|---|---|---|---|---|
| tt | 2.109 V | 2.111 V | +0.12 % | 1.033 V | 1.035 V | +0.17 % |
| ss_cold | 2.284 V | 2.289 V | +0.23 % | 1.090 V | 1.087 V | -0.31 % |
| ss_hot | 2.151 V | 2.154 V | +0.12 % | 0.969 V | 0.972 V | +0.29 % |
| ff_hot | 1.922 V | 1.932 V | +0.52 % | 0.985 V | 0.994 V | +0.89 % |

The figures are from the CI run above. Under -2 kV the BigFET's drain junction and reverse channel carry most of the current (about 1.05 of 1.29 A at the peak at tt, in a transistor run made while the model was fitted), so the model's BigFET law is fitted to a reverse drain sweep as well as to a forward one out to 5 V.

In PS mode (+2 kV on PAD, VSS grounded, VDD floating on its 200 pF) the model puts the I/O-pad diode pair in front of the clamp. D_UP and D_DN each have a junction law, the forward current with its series resistance and below 0 V a saturation current with a leakage conductance, and a junction capacitance. Both are fitted at each corner to sweeps of papwell_paddiodes: forward to 2.5 V, past the 1.3 A of the pulse, reversed to 5.5 V, and a C-V run over the reverse range. The kit's high-injection knee current (`ik`) leaves no mark on either forward curve in ngspice, so the plain law holds within 0.1 mV rms and has no high-injection term. The pad-ring buses and the pad cell's straps are read from papwell_pad's netlist and simulated at the corner as kit metal 4. In the network, D_UP and its straps join PAD to the pad-side VDD, the two buses lie in series in front of the clamp because all of the clamp's current returns through its VSS bus, and D_DN hangs reversed from PAD to ground. The bench runs the pad_ps deck beside the model, and the project row model_pad_agreement holds the peak PAD-to-VSS voltage within 10 %.

| corner | PS, transistors | PS, model | error | bus per rail |
|---|---|---|---|---|
| tt | 4.330 V | 4.355 V | +0.59 % | 0.256 ohm |
| ss_cold | 4.146 V | 4.160 V | +0.35 % | 0.156 ohm |
| ss_hot | 4.271 V | 4.283 V | +0.27 % | 0.244 ohm |
| ff_hot | 4.584 V | 4.619 V | +0.75 % | 0.379 ohm |

These figures are from the CI run above, with every cell extracted. The bus resistances are the kit metal resistor read at each corner by a block run of the model bench on 2026-12-24 while the model was fitted. The bus is kit metal 4 drawn for 0.25 ohm, so it follows the corner's sheet resistance and temperature, and the transistors' PS peak at ff_hot is over pad_ps_peak's 4.5 V. The diodes' capacitance hardly matters to the peak: doubling either diode's, or taking D_UP's to a hundredth, moved the model's peak at tt by less than 0.01 % (model runs made while the model was built, with the pad diodes still from their schematic).

Standby current at tt is almost all the bleed B_P: 27.5 of the model's 28.8 nA, with 1.3 nA through the BigFET and under 0.01 nA through M_P and D_R (the model bench of the CI run at tt, which prints the split). The model's standby is within 1.2 % of the transistors' at tt, ss_cold and ss_hot and 5.9 % under them at ff_hot (63.5 against 67.4 nA). The 10 ns ramp is the binding row. At ss_cold the window is set by how fast the timer recovers to within M_P's threshold of VDD, and at ff_hot the release is set by the slowest timer with the strongest M_P.

The extraction moves two figures. D_C's n-well adds about 0.2 pF from TIMER to the substrate that the schematic does not have, so the drawn timer is slower (D_C was shrunk from 1800 to 1440 um2 for it, `doc/failures.md`). `make side-runs` bounds that capacitor at the kit's lowest n-well corner: the on-time at ss_cold falls from 668 to 646 ns (`doc/side_runs.md`). The -2 kV peak falls because the kit's transistor model gives each of the 400 extracted fingers the body resistance that the schematic gives each of its eight instances, and the reverse diode's own row holds the diode alone to 2.7 V at 1.3 A for that reason. The table below compares the schematic and the extraction at the outer corners, both with the counted straps in the clamp's netlist. The schematic figures are from `signoff sim --schematic --samples 0` on 2026-12-24: the ramp, power-up, step and standby benches were rerun with B_P, and the two HBM rows are from the run before B_P, which the bleed's nanoamperes do not move. The extraction is from the CI run.

| figure | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted |
|---|---|---|---|---|
| +2 kV peak | 2.29 V | 2.28 V | 1.92 V | 1.92 V |
| -2 kV peak | 1.71 V | 1.09 V | 1.57 V | 0.99 V |
| on-time | 543 ns | 668 ns | 2937 ns | 3688 ns |
| release | 0.73 us | 0.89 us | 3.31 us | 4.15 us |
| power-up peak | 0.67 uA | 0.92 uA | 0.69 uA | 0.99 uA |
| gate lift | 84.3 mV | 85.6 mV | 88.2 mV | 88.9 mV |
| step recovery | 0.016 us | 0.013 us | 0.034 us | 0.041 us |
| driver headroom | 495 mV | 495 mV | 214 mV | 214 mV |

![10 ns ramp at ss_cold](doc/img/ramp_ss_cold.png)

![10 ns ramp at ff_hot](doc/img/ramp_ff_hot.png)

![+2 kV pulse at tt](doc/img/hbm_pos_tt.png)

The plots are made by `make plots` (`doc/plots.py` and `doc/layout_plots.py`) from one `signoff sim` run of each bench shown, on 2026-12-24 with the whole clamp extracted, and from the built GDS.

The corners are closed by `make crossings`, which runs the ramp, standby, step, HBM, PS, ND and pad leakage benches once at each of the ten crossings of process, supply, temperature and passives that the locked corners leave out, with every cell extracted (`doc/crossings.md`, generated by that run on 2026-12-24). Every row of the clamp is met at each of them. The smallest margins there are the release at ss, 85 C, 1.98 V, res high (3.89 us against 5 us) and the driver headroom at ss, 85 C, 1.62 V, res high (174 mV against 150 mV). The bleed's stretch row (20 nA) is missed wherever it is judged, and standby_ff_hot_bleed is met at every crossing (72.3 nA at most, at ss, 85 C, 1.98 V, res high). The shortest on-time among them is 951 ns, so ss_cold stays the binding corner. The pad rows PS and ND miss where high metal resistance meets a weak clamp: 4.727 and 4.743 V at ss, 85 C with res high, the worst of all, and 4.504 V for ND at ss, -40 C with res high.

## Open items

`signoff/pending` lists every row or part not met or not built, with its reason, and CI prints it. Every row of the specification is met at every locked corner on the extracted layout. Two project rows are not: pad_ps_peak and pad_nd_peak miss 4.5 V at ff_hot by 0.08 and 0.10 V with the 0.25 ohm buses, after three recorded attempts (see Results). At the crossings of `make crossings` they also miss where slow transistors meet high metal resistance, worst at ss, 85 C with res high (4.727 and 4.743 V, `doc/crossings.md`).

Two stretch rows are missed, which gate nothing: pad_capacitance_stretch (2.393 against 2 pF) and standby_tt_bleed_stretch (28.5 against 20 nA). A bleed that meets 20 nA at tt, such as ninety-four devices in the stack (15.4 nA), leaves under 150 mV of headroom at ss, 85 C, 1.62 V (Q1 in `doc/design_review.rst`).

Inside the detector, D_N's 100 mA under -2 kV (with VSS at the reverse diode's 2.7 V above VDD, `make side-runs`) leaves M_P's n-well for VDD through M_P's four source via1, 25 mA a cut against the 10 mA rule. The drawn detector was not changed for it here, and no row or run covers that cut current.

Two effects of the pad diodes are outside every row. D_UP is also the kit's vertical pnp (pnp_05v5) to the substrate, which the diode model leaves out. `make parasitics` puts it in PS mode, where it carries most of the stress straight to VSS and lowers the peak, so the diode model is the pessimistic side (`benches/parasitics/README.md`). In normal operation the same pnp injects into the substrate whenever PAD overshoots VDD. The kit's `rs_int` also scales with area alone, so the lateral well resistance of D_UP's 15.8 um stripes is not simulated.

## Use

The project needs `signoff`, the sign-off command, on PATH. It also needs ngspice, xschem, Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT` (with `PDK=sky130A`), and Python 3 with NumPy and SciPy. pytest runs the tests. matplotlib and a Python with the klayout module (`$PYTHON_EXE`) are needed only for `make plots` and `make curves`. Only a sign-off run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, `bash .ci/run` installs what the tests use and runs `make test`. After that, two commands do the work:

```
make signoff     # netlists and layouts from source, then signoff run on every configuration
make test        # unit tests, the GATE load check, then make signoff
```

| target | what it does |
|---|---|
| `make netlists` | netlists the four xschem leaves into `build/xschem` |
| `make layout` | the GDS of the five drawn cells in `build/gds`, the LEF of papwell_clamp and papwell_paddiodes in `build/lef`, and the simulation netlists of the detector, the reverse diode, the pad diodes and the whole clamp, with the pad diodes' drawn sidewalls, in `build/sim` |
| `make signoff` | `signoff run` on papwell_bigfet, papwell_detector, papwell_rdiode, papwell_paddiodes, papwell_clamp and papwell: DRC, LVS, LEF and block rows of the drawn cells, every bench and the model at every locked corner, the mismatch run and the planted faults |
| `make gate-load` | the GATE route's load from the whole cell's extraction, which fails when the leaf-level decks' figure has drifted from it by more than 5 % |
| `make test` | pytest, `make gate-load`, then `make signoff` |
| `make crossings` | the ramp, standby, step, HBM, PS, ND and pad leakage benches at the ten crossings that the locked corners leave out, written to `doc/crossings.md` (outside CI) |
| `make parasitics` | the side bench in which the kit's bipolars stand in for D_P at ss, -40 C, and for D_UP in PS mode at ss_cold and ff_hot (`benches/parasitics/README.md`, outside CI) |
| `make pad-bus` | PS and ND over 0 to 1 ohm of bus per rail at ss_cold and ff_hot, and the largest bus that holds 4.5 V, written to `doc/pad_bus.md` (outside CI) |
| `make plots` | the waveform plots and layout pictures in `doc/img` |
| `make curves` | the model's datasheet curves over temperature at tt with the transistor points of the same run, written to `doc/img` and `doc/curves.md` (outside CI) |
| `make powerup-ramp` | the shortest power-up ramp within 100 uA at each locked corner, written to `doc/powerup_ramp.md` (outside CI) |
| `make points` | the transistor points of the datasheet curves alone (outside CI) |
| `make kitclamp` | the kit's own 1.8 V rail clamp on Papwell's benches, written to `doc/kit_clamp.md` (outside CI) |
| `make clamp-ramp` | the 10 ns ramp on papwell_clamp extracted whole beside its leaves at ss_cold and ff_hot, written to `doc/clamp_ramp.md` (outside CI) |
| `make side-runs` | the timer well at the kit's lowest n-well capacitance and D_N put back under -2 kV, written to `doc/side_runs.md` (outside CI) |

## Benches

Each bench of the clamp is a plain ngspice deck in `benches/`. It includes `benches/papwell_clamp_leaves.spice`, the leaves with their counted straps and the GATE load, and reads the clamp current through a 0 V source at the clamp's VDD port, so rail capacitors are never counted. `benches/figures.py` computes the figures from the waveforms each deck writes. A measurement that cannot be made (a missing or cut record, a current still above its level at the end, a record that has not settled) exits with an error and prints no figure.

| bench | stimulus | figures |
|---|---|---|
| hbm_pos | 0 to +2 kV in 10 ns, 100 pF, 1.5 kohm, 200 pF rail, 1 us | vpeak_v |
| hbm_neg | the same at -2 kV | vpeak_v (VSS above VDD) |
| clamp_hbm_pos | the +2 kV pulse on papwell_clamp extracted whole, with the BigFET's counted straps at its ports (`signoff/papwell_clamp.toml`) | vpeak_v |
| ramp | 0 to the corner's supply in 10 ns through 10 ohm, 20 us | t_on_ns, t_release_us |
| powerup | 0 to the supply in 20 us through 10 ohm, 200 pF rail, 60 us | ipeak_ua |
| step | supply through 1 ohm with 200 pF, settled, then +300 mV in 1 ns at 60 us, 20 us after | gate_lift_mv, t_recover_us, t_settle_us (within 0.1 uA) |
| standby | 20 us ramp to the supply, 200 us, average of the last 10 us | istandby_na, mp_headroom_mv |
| detector_gate | the ramp bench's stimulus on the detector alone, with the BigFET's schematic on GATE | vgate_v, isink_a at 500 ns |
| bigfet_sink | 0 to 1.5 kV in 10 ns through 1.5 kohm into the BigFET and its counted straps with a 200 pF rail, gate at the supply through 200 ohm | vdrain_v |
| rdiode_forward | 1.3 A driven into VSS of the reverse diode alone and its counted straps, VDD held at 0 V | vforward_v |
| pad_ps, pad_nd, pad_pd, pad_ns | the 2 kV pulse of hbm_pos on PAD of papwell_pad, one rail grounded and the other floating on 200 pF | vpeak_v, the stressed voltage of the mode |
| pad_cap | PAD at VDD/2 with both rails powered, AC at 1 MHz, the drawn sidewalls beside the cell | cpad_pf, sidewall_pf |
| pad_leak | rails powered, PAD held at 0 V through 1 kohm until 150 us and then at the supply, 300 us | ileak_na, the larger of the two levels' averages over their last 10 us |
| paddiodes_forward | 1.3 A through each pad diode alone and its counted straps | vforward_v, the larger of the two drops |
| model | command bench (`python3 -m model.bench`): block simulations of the three cells, the pad diode pair, the straps and the buses, the fit, the model's pulses of both polarities and of PS mode, and the hbm_pos, hbm_neg and pad_ps decks on the same netlist | hbm_pos_error_pct, hbm_neg_error_pct, pad_ps_error_pct and their signed forms, the peaks of model and transistors, t_on_ns, t_release_us, gate_lift_mv, istandby_na, vclamp_1a_v |

The planted faults in `tests/faults/` must each be caught. D_P reversed and R_T at a tenth of its length, each drawn so in the detector's layout and schematic alike, must fail ramp_on_time, and R_T at a tenth must also fail the model's on-time row (model_on_time). One BigFET drain stripe without its contacts must fail lvs. D_UP drawn reversed, its p+ on VDD and its n-well on PAD in layout and schematic alike, must fail pad_leakage. The design review is in `doc/design_review.rst`, and the failures met during design, including the workarounds for the kit's diode models in ngspice, are in `doc/failures.md`.
