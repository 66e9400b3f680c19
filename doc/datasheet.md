# Papwell datasheet

Papwell is a 1.8 V power-rail ESD clamp for the always-on domain of a SKY130 microcontroller. A wide nfet_01v8 (the BigFET) sits between VDD and VSS. A diode-inserted RC detector turns it on for about a microsecond when VDD rises within nanoseconds, as it does under human-body-model stress, and holds it off through a normal power-up. A kit diode from VSS to VDD carries negative stress. The detector follows the diode-inserted ESD detection circuit of C.-T. Yeh and M.-D. Ker, "Power-Rail ESD Clamp Circuit With Ultralow Standby Leakage Current and High Area Efficiency in Nanometer CMOS Technology" (IEEE Transactions on Electron Devices, 2012), Section III.

Every figure in this datasheet is untrimmed. Each comes from ngspice with the PDK's models, either on transistors (the extracted layout of all three cells, or their schematics where stated) or from the behavioural model, and names the run that made it.

## Pins

| pin | type | layer | function |
|---|---|---|---|
| VDD | supply | metal 4 strap along the east half of papwell_clamp | clamped rail: BigFET drain, detector supply, reverse diode cathode |
| VSS | ground | metal 4 strap along the west half of papwell_clamp | ground and substrate: BigFET source and body, reverse diode anode |

The clamp has no other pin. GATE, TIMER and DRIVE are internal nets. Where the rails must land and how wide they must be is given under Integration. The pad diode pair, papwell_paddiodes, is a cell of its own with the pins PAD, VDD and VSS (see I/O pad).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply voltage | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 85 | C |
| power-up ramp time, 0 V to VDD, for at most 100 uA of clamp current | 6.7 | | | us |
| human-body-model stress, VDD to VSS, either polarity | | | 2 | kV |

The specification's power-up row ramps the supply in 20 us. Faster ramps start to turn the clamp on, and the shortest ramp that keeps the clamp within 100 uA is given for each corner under Power-up below.

## Operation

In standby, TIMER sits at VDD through R_T, so the trigger driver M_P has no gate drive. The bleed B_P, fifty long pfets in series with their gates on VSS, feeds DRIVE from VDD and keeps the series diode D_P a few hundred millivolts forward (343 mV at tt, 174 mV at ss, 85 C, 1.62 V), so M_P never sees the full rail. R_G holds GATE within 1.4 mV of VSS at tt. The stack's current hardly moves with temperature at a fixed supply, so at 27 C and below the standby current is almost all the bleed, and at 85 C the BigFET's leakage grows to about as much again.

| branch | -40 C | 27 C | 85 C |
|---|---|---|---|
| bleed B_P | 28.27 nA | 27.49 nA | 27.39 nA |
| BigFET, channel and drain junction | 0.72 nA | 1.34 nA | 25.42 nA |
| M_P, off | 0.000 nA | 0.005 nA | 0.107 nA |
| D_R, reversed | 0.000 nA | 0.002 nA | 0.518 nA |
| total, model | 28.99 nA | 28.84 nA | 53.43 nA |
| total, transistors | 28.56 nA | 28.51 nA | 56.86 nA |

The split is the model's at tt and 1.8 V, fitted to the blocks of the extracted cells in the `make curves` run of 2026-12-24 (`doc/curves.md`), and the transistor totals are the standby points of the same run. The model has no branch for the junctions of D_C and D_P or for the wells, and it runs 3.4 nA under the transistors at 85 C.

When VDD rises faster than the timer (R_T with D_C, about 2 us at tt in the model's fit of the CI run) can follow, TIMER lags VDD by more than M_P's threshold. M_P then charges GATE through D_P and the BigFET sinks the stress current. Under a +2 kV pulse the gate first follows VDD through the BigFET's gate-drain capacitance, and the rail peaks during that turn-on, 2 to 3 ns into the pulse (extracted layout and model, `make plots` of 2026-12-24, plot under Behavioural model). The BigFET stays on until TIMER has recovered to within M_P's threshold of VDD and R_G has discharged GATE. Under negative stress the reverse diode D_R and the BigFET's drain junction and reverse channel conduct, the BigFET carrying about 1.05 of the 1.29 A at the -2 kV peak at tt (a transistor run made while the model was fitted).

## Electrical characteristics

Every figure below is the worst over the locked corners unless a corner is named, and is untrimmed. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors low), ss_hot (ss, 1.62 V, 85 C, low) and ff_hot (ff, 1.98 V, 85 C, high). "Extracted layout" means the whole clamp with all three cells extracted from their layouts, or the pad level with the pad diodes extracted too, (capacitance only) and the counted strap resistance of the BigFET and the reverse diode in series. The specification's and the project's rows come from the sign-off run of `.ci/run` in a fresh clone of 41a9091 on 2026-12-24. Every configuration gave SIGNOFF PASS there except papwell, which gave SIGNOFF OPEN because PS and ND, listed as pending, miss at ff_hot (see I/O pad).

| figure | condition | limit | value | at | source |
|---|---|---|---|---|---|
| peak VDD to VSS, +2 kV HBM | typical | at most 4.5 V (stretch 4.0 V) | 2.11 V | tt | extracted layout |
| peak VDD to VSS, +2 kV HBM | every corner | at most 4.5 V | 2.28 V | ss_cold | extracted layout |
| peak VSS to VDD, -2 kV HBM | every corner | at most 3 V | 1.09 V | ss_cold | extracted layout |
| on-time at 10 mA or more | VDD ramped from 0 in 10 ns through 10 ohm | at least 500 ns | 668 ns | ss_cold | extracted layout |
| release below 1 mA, from the ramp's start | the same ramp | at most 5 us | 4.15 us | ff_hot | extracted layout |
| peak clamp current in power-up | 20 us ramp through 10 ohm, 200 pF rail | at most 100 uA | 0.99 uA | ff_hot | extracted layout |
| BigFET gate lift | 300 mV rail step in 1 ns | at most 300 mV | 88.9 mV | ff_hot | extracted layout |
| recovery to within 1 uA of standby | the same step | at most 2 us | 0.041 us | ff_hot | extracted layout |
| settle to within 0.1 uA of standby | the same step | none | 1.41 us | ff_hot | extracted layout |
| standby current | 1.8 V, 27 C | at most 300 nA (project row 40 nA, stretch 20 nA) | 28.5 nA | tt | extracted layout |
| standby current, 30 fixed-seed mismatch samples | 1.8 V, 27 C | at most 300 nA (project row 40 nA) | 28.6 nA | tt, sample 6 | extracted layout |
| standby current | ff, 1.98 V, 85 C | at most 40 uA (project row 100 nA) | 67.4 nA | ff_hot | extracted layout |
| model against transistors, +2 kV peak | every corner | at most 10 % | 0.52 % | ff_hot | model and extracted layout |
| model against transistors, -2 kV peak | every corner | at most 10 % | 0.89 % | ff_hot | model and extracted layout |
| M_P's headroom below the rail in standby | every corner | at least 150 mV | 173.8 mV | ss_hot | extracted layout |
| M_P's headroom, 30 fixed-seed mismatch samples | ss, 1.62 V, 85 C | at least 150 mV | 173.6 mV | ss_hot, sample 24 | extracted layout |
| model on-time, without R_T's temperature coefficient | every corner | at least 500 ns | 671 ns | ss_cold | model |
| GATE 500 ns into the 10 ns ramp, BigFET as load | detector alone | at least 0.70 V | 0.712 V | ss_cold | extracted detector |
| BigFET current at that instant | detector alone | at least 10 mA | 18.5 mA | ss_cold | extracted detector |
| BigFET drain at 1 A, gate at the supply | BigFET alone, with its straps | at most 1.0 V | 0.186 V | ff_hot | extracted BigFET |
| reverse diode drop at 1.3 A | reverse diode alone, with its straps | at most 2.7 V | 2.39 V | ff_hot | extracted reverse diode |
| clamp voltage at 1 A, TLP | 100 ns pulse, 70 to 90 % window | none | 1.65 V (1.80 V at ss_cold) | tt | model |
| shortest power-up ramp within 100 uA | 0 V to VDD through 10 ohm | none | 6.63 us | ff_hot | extracted layout, `make powerup-ramp` of 2026-12-24 |

The 30 mismatch samples spread from 28.42 to 28.59 nA at tt, and the headroom's 30 samples at ss_hot from 173.6 to 173.9 mV. The settle time to 0.1 uA runs from 1.32 us at ss_cold to 1.41 us at ff_hot, while the current first enters the 1 uA band of step_recovery after 12 to 41 ns. The rows on the detector, the BigFET and the reverse diode alone come from their own configurations, run at tt, ss_cold and ff_hot in the same CI run. The reverse diode's 2.7 V is its share of the 3 V limit with no help from the BigFET's drain junction. GATE 500 ns into the ramp is VDD less M_P's and D_P's drops, and VDD is set there by the 10 ohm source, so the BigFET current at that instant is the figure that carries the meaning.

## Typical curves

The curves below are made by `make curves` on 2026-12-24: the model is fitted at each temperature to the block simulations of the extracted cells at process tt and 1.8 V, and the points are transistor runs of the whole extracted clamp in the same run (`doc/curves.md` holds the numbers). The model's solid curves carry res_xhigh_po's temperature coefficient, which ngspice drops. They are the model's estimate of silicon, and no simulation checks them. Its dashed curves leave the coefficient out, as the transistors do, and show the agreement. Without the coefficient the model's on-time runs 0.9 to 1.5 % longer than the transistors' in that run.

![clamp voltage against discharge current](img/clamp_voltage.png)

The clamp voltage is read as a TLP system reads it: the mean VDD-to-VSS voltage from 70 to 90 % of a 100 ns rectangular current pulse into the unpowered rail with its 200 pF. At 1 A the clamp holds 1.65 V in the model and 1.63 V on the transistors, with the counted strap resistance, and the differential resistance above 0.5 A is about 0.3 ohm. The turn-on overshoot of a real pulse (2.11 V under +2 kV at tt) comes on top, in the first few nanoseconds.

![standby current against temperature](img/standby_temperature.png)

Standby current at 1.8 V stays between 28.5 and 29.0 nA in the model from -40 to 27 C and rises to 53.4 nA at 85 C, where the BigFET's leakage joins the bleed. The bleed is a transistor stack with no resistor coefficient, so the model's two curves lie within 0.1 nA of each other. The transistor points run from 28.1 to 28.6 nA up to 27 C and reach 56.9 nA at 85 C.

![on-time and release against temperature](img/timing_temperature.png)

On the 10 ns ramp at tt, the on-time grows with temperature because the driver threshold falls, and the coefficient of R_T works against it. In the model's estimate with the coefficient the on-time runs from 1.43 us at -40 C to 2.20 us at 85 C, and the release from 1.71 to 2.53 us. The transistors, with R_T fixed, give 1.18 to 2.58 us of on-time and 1.43 to 2.98 us of release. If the PDK's coefficient holds in silicon, ngspice's on-time is the shorter one when cold and its release the longer one when hot, so the transistor figures lie on the pessimistic side of both limits. That conclusion rests on the PDK's coefficient alone.

![gate lift against step amplitude](img/gate_lift.png)

A fast rail step lifts GATE through the BigFET's gate-drain capacitance by 29 % of the step up to 0.75 V of step. At 1 V in 1 ns, M_P starts to conduct and the clamp sinks about 65 mA for a moment (transistor point of the same `make curves` run, extracted layout), which is the intended response to a step of that size.

## Power-up

A supply that ramps faster than the timer can follow turns the clamp on, as a fast ESD edge does. The table gives the shortest linear ramp from 0 V to VDD, through 10 ohm with 200 pF on the rail, for which the peak clamp current stays within the specification's 100 uA. It was found by `make powerup-ramp` on 2026-12-24 on the whole clamp extracted, on a grid of ramp times and then by five bisection steps (`doc/powerup_ramp.md`).

| corner | shortest passing ramp | longest failing ramp | peak at the shortest passing ramp |
|---|---|---|---|
| tt (1.8 V, 27 C) | 3.55 us | 3.45 us | 36.5 uA |
| ss_cold (1.62 V, -40 C, res low) | 1.45 us | 1.41 us | 55.0 uA |
| ss_hot (1.62 V, 85 C, res low) | 3.45 us | 3.35 us | 45.3 uA |
| ff_hot (1.98 V, 85 C, res high) | 6.63 us | 6.48 us | 48.3 uA |

A supply must therefore ramp in 6.7 us or more to stay within 100 uA at every locked corner. The current rises steeply below that: at tt a 3.2 us ramp draws 4.4 mA and a 2 us ramp 32 mA. At the specification's 20 us the peak is 0.90 to 0.97 uA in the CI run. Slower supplies, and those that cannot source the clamp's on-current for a few microseconds, are unaffected except for that transient current.

## Behavioural model

The behavioural model in `model/` writes the clamp as its device laws and integrates them. Its parameters are fitted at each corner to simulations of the three cells, each on its own with its inner nets held by sources, made through the corner's PDK models and the sign-off netlists of the extracted cells. No device parameter is typed in. The strap resistances are read from the leaf-level clamp's netlist (`benches/papwell_clamp_leaves.spice`) and simulated at the corner, and the GATE route's capacitance is read from the same netlist. The only numbers taken from elsewhere are res_xhigh_po's temperature coefficient, which ngspice drops, with the sheet resistance of each resistor corner that it depends on (both from the PDK's model files).

| element | law | fitted to |
|---|---|---|
| BigFET | drain current with a smooth subthreshold tail (EKV interpolation), symmetric in drain and source, with mobility and saturation terms, drain-induced threshold lowering, body and avalanche terms, and the drain junction | DC sweeps of papwell_bigfet, gate 0 to 3.3 V, drain forward out to 5 V and reversed |
| M_P | the same law for the pMOS, with its body coefficient, beside the bleed's law | DC sweep of papwell_detector with TIMER and DRIVE held, DRIVE up to 0.6 V above the supply |
| bleed B_P | the same law for the stack as one long pMOS from VDD (gate on VSS, drain on DRIVE), with DRIVE's junction into the VDD well and no resistor coefficient | operating points of papwell_detector with M_P and D_P held off, the supply from -1.6 to 5 V and DRIVE at 0.1 to 0.6 V, or about the supply below 0 V |
| R_T, R_G | linear, with the res_xhigh_po temperature factor in the curves only | the same sweep (R_T), and GATE swept with DRIVE at 0 V (R_G) |
| D_P, D_R | junction with series resistance | forward sweeps of the detector and of papwell_rdiode, D_R out to the 1.3 A it carries |
| C_T(V) | junction capacitance of D_C plus a fixed part (its n-well and wiring) | AC at TIMER |
| C_G, C_GD | BigFET gate and gate-drain capacitance over gate and drain bias, with DRIVE's coupling to VDD | AC on papwell_bigfet and on the detector with DRIVE and GATE driven together |
| straps | series resistance in the BigFET's drain and source and in D_R | the PDK metal resistors of the leaf-level clamp, at the corner |
| rail | capacitance of the three cells from VDD to VSS | AC on each cell |

DRIVE is solved at each instant rather than integrated. It rides on GATE through D_P, so its capacitance is lumped onto GATE. The same network, with the bench's own source and rail, gives both HBM pulses, the 10 ns ramp, the 300 mV step, the standby operating point and the TLP pulse. The model refuses any state outside the ranges of its block sweeps, and a figure whose record leaves them is not printed.

The command bench `model` in `signoff/papwell.toml` runs the block simulations, fits, runs the model's pulses of both polarities and the transistor decks of the two HBM rows on the same netlist, and prints the signed errors. Every figure it prints leaves the resistor coefficient out, as the transistors do.

| corner | +2 kV, transistors | +2 kV, model | error | -2 kV, transistors | -2 kV, model | error | model on-time | model release | model gate lift | model standby | model clamp voltage at 1 A |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.109 V | 2.111 V | +0.12 % | 1.033 V | 1.035 V | +0.17 % | 1854 ns | 2.16 us | 85.6 mV | 28.8 nA | 1.65 V |
| ss_cold | 2.284 V | 2.289 V | +0.23 % | 1.090 V | 1.087 V | -0.31 % | 671 ns | 0.89 us | 84.1 mV | 15.7 nA | 1.80 V |
| ss_hot | 2.151 V | 2.154 V | +0.12 % | 0.969 V | 0.972 V | +0.29 % | 1682 ns | 2.02 us | 83.9 mV | 43.3 nA | 1.60 V |
| ff_hot | 1.922 V | 1.932 V | +0.52 % | 0.985 V | 0.994 V | +0.89 % | 3733 ns | 4.18 us | 86.8 mV | 63.5 nA | 1.49 V |

The figures are from the same CI run. The model's on-time runs 0.4 to 1.5 % longer than the transistors' at every corner. The bench takes about two minutes a corner, most of it the block simulations and the two transistor HBM runs.

![+2 kV pulse at tt, model against the extracted clamp](img/model_hbm_pos_tt.png)

The project row model_on_time holds the model's on-time to the specification's 500 ns at every corner. The planted fault that draws R_T at a tenth of its length must fail it, and does, with 84 to 495 ns over the four corners (the same CI run).

## Beside the kit's rail clamp

The PDK's own 1.8 V rail clamp, `sky130_fd_io__top_lvclamp`, is an RC-triggered clamp with an inverter driving 204 nfet_01v8 of 7 um, and no reverse diode. `make kitclamp` ran it on Papwell's six benches at the four locked corners on 2026-12-24, from the PDK's SPICE netlist, beside the whole of Papwell extracted in the same run (`doc/kit_clamp.md`). Its netlist gives no junction areas, so its junction leakage and capacitance are missing from its figures.

| figure | Papwell, tt | kit clamp, tt | Papwell, worst corner | kit clamp, worst corner | limit |
|---|---|---|---|---|---|
| +2 kV peak | 2.11 V | 2.81 V | 2.29 V (ss_cold) | 3.10 V (ss_hot) | 4.5 V |
| -2 kV peak | 1.03 V | 1.16 V | 1.09 V (ss_cold) | 1.34 V (ss_hot) | 3 V |
| on-time of the 10 ns ramp | 1826 ns | 1183 ns | 668 ns (ss_cold) | 770 ns (ss_cold) | 500 ns min |
| release | 2.14 us | 1.29 us | 4.15 us (ff_hot) | 2.36 us (ff_hot) | 5 us |
| gate lift, 300 mV step | 87 mV | 7.6 mV | 89 mV (ff_hot) | 10.6 mV (ss_hot) | 300 mV |
| recovery after the step | 0.012 us | 0.20 us | 0.041 us (ff_hot) | 2.13 us (ff_hot) | 2 us |
| standby current | 28.5 nA | 1.06 nA | 67.4 nA (ff_hot) | 279 nA (ff_hot) | 300 nA at tt, 40 uA at ff_hot |

Papwell holds the rail 0.4 to 1.0 V lower under +2 kV, depending on the corner, and meets every row at every corner. The kit clamp misses the step recovery at ff_hot. Its inverter holds the BigFET gate much harder after a step, while Papwell's gate is held only by R_G, so Papwell's gate lift is ten times larger, though well within its limit. At typical the kit clamp draws about a twenty-seventh of Papwell's standby current (1.06 against 28.5 nA), because almost all of Papwell's is the bleed that keeps D_P forward. At ff_hot the kit clamp's off-state leakage is about four times Papwell's (279 against 67 nA).

## I/O pad

Each I/O pad of the domain carries papwell_paddiodes. D_UP (diode_pd2nw_05v5, 1400 um2, anode on PAD and n-well on VDD) takes the pad above VDD, and D_DN (diode_pw2nd_05v5, 1600 um2, cathode on PAD and the substrate on VSS) takes it below VSS. Stress between the pad and the other rail runs through one diode, the pad-ring bus and the rail clamp. The figures below are for papwell_pad, which joins the pad cell to the clamp through 0.25 ohm of bus on each rail, written as PDK metal 4 so that it follows the resistor corner and temperature (0.156 ohm at ss_cold, 0.256 ohm at tt, 0.244 ohm at ss_hot and 0.379 ohm at ff_hot). The pad cell's counted straps (PAD 0.0735 ohm, VDD 0.0677 ohm, VSS 0.0830 ohm) are in series, and every cell is extracted from its layout.

| pin | layer | function |
|---|---|---|
| PAD | metal 4 strap across the middle of the cell | the protected pad: D_UP's anode and D_DN's cathode |
| VDD | metal 4 strap across the north half | D_UP's n-well |
| VSS | metal 4 strap across the south half | D_DN's anode, the substrate |

The four zap modes put the 2 kV pulse (100 pF, 1.5 kohm, 10 ns edge) on PAD with one rail grounded and the other floating on its 200 pF.

| mode | stress | grounded | path | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|---|
| PS, PAD to VSS | +2 kV | VSS | D_UP, VDD bus, clamp, VSS bus | 4.5 V | 4.330 V | 4.146 V | 4.271 V | 4.584 V, missed |
| ND, VDD to PAD | -2 kV | VDD | VDD bus, clamp, VSS bus, D_DN | 4.5 V | 4.363 V | 4.205 V | 4.277 V | 4.601 V, missed |
| PD, PAD to VDD | +2 kV | VDD | D_UP | 3 V | 1.857 V | 1.796 V | 1.833 V | 1.931 V |
| NS, VSS to PAD | -2 kV | VSS | D_DN | 3 V | 1.891 V | 1.855 V | 1.840 V | 1.948 V |

| figure | condition | limit | value | at | source |
|---|---|---|---|---|---|
| PAD capacitance | PAD at VDD/2, both rails powered | at most 2.5 pF (stretch 2 pF) | 2.393 pF | tt | extracted layout, drawn sidewalls added |
| PAD leakage, the larger of PAD at 0 V and at VDD | both rails powered | at most 100 nA | 0.68 nA | ff_hot | extracted layout |
| larger forward drop of D_UP and D_DN at 1.3 A | pad cell alone, with its straps | at most 2.2 V | 1.94 V | ff_hot | extracted pad cell |
| pad cell area | | at most 5000 um2 | 4981 um2 | | layout |
| model against transistors, PS peak | every corner | at most 10 % | 0.75 % | ff_hot | model and extracted layout |

Every figure above comes from the sign-off run of `.ci/run` named under Electrical characteristics. The extracted netlist carries the diodes' areas with no perimeter, so the capacitance bench hangs the drawn sidewalls beside it as PDK diodes of the drawn perimeter (272 um of pd2nw and 318 um of pw2nd) and no area, which the PDK's own sidewall coefficients turn into 0.033 pF at the bench's bias. The rest is 2.29 pF of junction area and 74.8 fF of wiring on PAD.

PS and ND miss the 4.5 V limit at ff_hot, where the two buses alone take 0.98 V at 1.3 A, and at the corner crossings where slow transistors meet high metal resistance (4.727 and 4.743 V at ss, 85 C with res high, `make crossings` of 2026-12-24). They are listed in the pending list with three attempts: larger diodes would meet them only at about 3.0 pF and 6200 um2, and a doubled BigFET meets them but lowers the detector's gate drive below its own row. The bus is the integrator's, and `make pad-bus` (`doc/pad_bus.md`) gives the rule: PS and ND hold 4.5 V at ss_cold and ff_hot with at most 0.1 ohm of bus per rail between the pad cell and its clamp, and fail with 0.25 ohm at ff_hot and with 0.5 ohm at ss_cold. The figure is the bus at the typical sheet resistance, which metal 4 raises to about 0.15 ohm at ff_hot. A clamp must therefore sit within 0.1 ohm of rail metal, at the typical sheet resistance, of every pad it serves.

The pad's rails must land on the cell's metal 4 straps along their length. The straps are 6 um tall and would carry 217 mA/um if fed from one end, so a rail that feeds the cell from one side must bring at least 11 um of metal 4 (1.3 A at 120 mA/um).

## Layout

The clamp ships as one hard cell, papwell_clamp, and each pad as papwell_paddiodes. papwell_clamp places the three leaves, which are drawn by short Magic scripts with the PDK's device generators, in one column: the detector at the foot, with D_P's deep n-well at the end away from the BigFET, then the BigFET, then the reverse diode turned by 90 degrees. Two metal 4 straps run the whole height of the cell, VSS on the west and VDD on the east, and every leaf's own rail straps lie under them. GATE runs 84 um on metal 3 in a channel west of the detector to the BigFET's gate pin at the foot of the array, and the detector's VDD and VSS come up to the straps through via stacks. Each cell is clean in DRC (the PDK's KLayout deck and Magic's full rules) and matches its netlist in LVS in its own sign-off configuration, and the two hard cells' LEF abstracts pass the lef check there.

| cell | size | area | area limit |
|---|---|---|---|
| papwell_clamp | 59.3 x 296.9 um | 17595 um2 | 25000 um2 |
| papwell_detector | 55.6 x 77.4 um | 4297 um2 | 6000 um2 |
| papwell_bigfet | 29.8 x 182.3 um | 5441 um2 | 15000 um2 |
| papwell_rdiode | 33.2 x 59.3 um | 1967 um2 | 2000 um2 |
| papwell_paddiodes | 68.2 x 73.0 um | 4981 um2 | 5000 um2 |

The area limits are the architecture's budgets, held by a row in each cell's configuration. The leaves come to 11705 um2, and the rest of papwell_clamp is the spare width beside the BigFET, the GATE channel and the 2 um between leaves.

The extraction of the whole cell gives the GATE route 30.9 fF (29.5 fF to VSS, most of it under the VSS strap), which the leaf-level decks carry as one capacitor to VSS (`make gate-load`, on the builds of the CI runs of 5729ea1 and 41a9091). The +2 kV row is judged once more on that extraction, with the BigFET's counted straps at the cell's ports, and the 10 ns ramp was run on it beside the leaves (`make clamp-ramp` of 2026-12-24, `doc/clamp_ramp.md`).

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| +2 kV peak, whole cell extracted (clamp_hbm_pos_peak, CI run of 41a9091) | at most 4.5 V | 2.112 V | 2.285 V | 2.154 V | 1.927 V |
| on-time, whole cell against leaves (extracted layout, `make clamp-ramp`) | at least 500 ns | | 666.2 against 668.0 ns | | 3691 against 3688 ns |
| release, whole cell against leaves (extracted layout, `make clamp-ramp`) | at most 5 us | | 0.885 against 0.886 us | | 4.153 against 4.147 us |

The resistance of the stress path is counted by hand, because the extraction carries capacitance only. It runs from each metal 4 strap to the contacts of the farthest finger or stripe, counted cut by cut at the PDK's per-cut values (licon 585 ohm to p+ and 185 ohm to n+) and by squares. The block benches and the leaf-level clamp carry each figure as a PDK metal 4 resistor, which follows the resistor corner and temperature. The assembled cell's bench carries the BigFET's figure at its ports, so the detector sees the rail behind it as well, at most 31 mV low at 1.3 A.

| net | resistance | of which cuts | drop at 1.3 A |
|---|---|---|---|
| BigFET VDD | 0.024 ohm | 0.019 ohm | 31 mV |
| BigFET VSS | 0.024 ohm | 0.019 ohm | 31 mV |
| reverse diode VDD | 0.058 ohm | 0.025 ohm | 75 mV |
| reverse diode VSS | 0.191 ohm | 0.155 ohm | 248 mV |
| pad diodes PAD, D_UP side | 0.0735 ohm | 0.0575 ohm | 96 mV |
| pad diodes PAD, D_DN side | 0.0522 ohm | 0.0241 ohm | 68 mV |
| pad diodes VDD | 0.0677 ohm | 0.0549 ohm | 88 mV |
| pad diodes VSS | 0.0830 ohm | 0.0738 ohm | 108 mV |

Every strap of the stress path is held to a quarter of the adiabatic melting density of aluminium under the 1.3 A pulse (50 mA/um on metal 1 and 2, 120 mA/um on metal 3 and 4) and every cut to 10 mA. The largest are 99 mA/um on the BigFET's metal 4 if fed from one end and 0.56 mA a cut. The detector's rail stacks carry only D_N's current under -2 kV, at most 100 mA: on VDD 48 via2 over the detector's metal 2 line, about 19 of them sharing the current near M_P's source via1 (about 5 mA a cut, 0.18 ohm), and 336 via3 above a metal 3 plate of 3.3 um (30 mA/um at most), and on VSS about 1000 of each cut (0.01 ohm). Inside the detector the same current reaches that line through M_P's four source via1, 25 mA a cut, over the 10 mA rule (see Open items in the README).

![papwell_clamp](img/papwell_clamp.png) ![papwell_paddiodes](img/papwell_paddiodes.png)

![papwell_detector](img/papwell_detector.png) ![papwell_bigfet](img/papwell_bigfet.png) ![papwell_rdiode](img/papwell_rdiode.png)

## Integration

An integrator places one papwell_clamp for each group of pads on a rail pair and one papwell_paddiodes at each pad. `make layout` builds every view below from source.

| view | papwell_clamp | papwell_paddiodes |
|---|---|---|
| GDS | `build/gds/papwell_clamp.gds`, with the three leaves as subcells | `build/gds/papwell_paddiodes.gds` |
| LEF abstract | `build/lef/papwell_clamp.lef` | `build/lef/papwell_paddiodes.lef` |
| SPICE for LVS | `spice/papwell_clamp.spice` with the leaves' netlists from `build/xschem` | `build/xschem/papwell_paddiodes.spice` |
| SPICE for simulation | `build/sim/papwell_clamp.spice`, the extraction with the schematics' diode settings | `build/sim/papwell_paddiodes.spice` |
| xschem symbol | `xschem/papwell_clamp.sym` (its schematic `xschem/papwell_clamp.sch` places the leaves) | `xschem/papwell_paddiodes.sym` |
| model | `model/`, fitted to the extracted leaves at the corner by the `model` bench | the same model's D_UP and D_DN laws |

Both LEF abstracts are CLASS BLOCK with ORIGIN 0 0 and SYMMETRY X Y R90, and every pin is inout. The rest of the metal is covered by one obstruction rectangle on each layer from li to metal 3, and in papwell_clamp by a 0.2 um sliver of metal 4 between the straps over the reverse diode. Metal 5 is free over both cells.

| cell | pin | use | layer | shape (x by y, from the south-west corner) |
|---|---|---|---|---|
| papwell_clamp | VSS | ground | metal 4 | 29.135 x 296.865 um at x 0 to 29.135 |
| papwell_clamp | VDD | power | metal 4 | 29.135 x 296.865 um at x 30.135 to 59.270 |
| papwell_paddiodes | VSS | ground | metal 4 | 68.22 x 6.0 um at y 18.065 to 24.065 |
| papwell_paddiodes | PAD | signal | metal 4 | 68.22 x 7.33 um at y 37.815 to 45.145 |
| papwell_paddiodes | VDD | power | metal 4 | 68.22 x 6.0 um at y 53.895 to 59.895 |

Each rail must land on its clamp strap along the BigFET's length, from 79.4 to 261.7 um above the cell's south edge, for example as metal 5 over the strap with via4 along it, because the counted 0.024 ohm a net starts there. A rail fed into the strap at one end of the cell instead adds about 0.15 ohm along the BigFET. At 1.3 A the current-density rule asks for at least 10.8 um of metal 4 or 7.2 um of metal 5 for each rail up to the cell, and at least 130 via4 cuts where metal 5 lands (10 mA a cut, 2.9 mohm). The pad cell's straps are 6 um tall and would carry 217 mA/um fed from one end, so each of PAD, VDD and VSS must land along the strap's length, and a rail that feeds the cell from one side must bring at least 11 um of metal 4.

A clamp serves every pad within 0.1 ohm of rail bus on each rail, the bus rule of the pad section (`make pad-bus`, `doc/pad_bus.md`), at the typical sheet resistance. That is 2.1 bus widths of metal 4 (0.047 ohm/sq) or 5.6 bus widths of metal 4 and metal 5 in parallel (0.018 ohm/sq). With the clamp among the pads, at the 80 um width of the PDK's GPIO pad cell (sky130_ef_io__gpiov2_pad_wrapped):

| bus per rail | reach on each side of the clamp | pads served, clamp in the middle |
|---|---|---|
| metal 4, 20 um wide | 43 um | 1 |
| metal 4, 40 um wide | 85 um | 3 |
| metal 4 and metal 5, 20 um wide | 112 um | 3 |
| metal 4 and metal 5, 40 um wide | 223 um | 5 |
| metal 4 and metal 5, 80 um wide | 446 um | 11 |

The count takes the pads whose centres lie within the reach, one pad pitch apart, and the bus as the only resistance between a pad cell's straps and the clamp's.

## Not in the simulation

The following are outside what ngspice shows here, with what is known of each.

| effect | what the simulation does | what is known |
|---|---|---|
| parasitic bipolars under D_P | the PDK's diode model has none | `make parasitics` (2026-12-24, schematic netlists, ss_cold) put the PDK's npn in place of D_P with the deep n-well on DRIVE, as drawn: on-time 516.5 ns against 543.8 ns for the diode, 5 % shorter. Applied to the extracted figure of 668 ns this leaves about 635 ns against the 500 ns limit. Drawn as p+ in an n-well, D_P would have sent M_P's current to the substrate and the clamp would never reach 10 mA. |
| vertical pnp under D_UP | the PDK's pd2nw model has none, and no row sees it | D_UP's p+ in its n-well over the substrate is the PDK's pnp_05v5. `make parasitics` (2026-12-24, schematic netlists, PS mode) put that pnp in place of D_UP: about 60 % of D_UP's current at the peak goes straight to VSS, and the PS peak falls from 4.16 to 3.21 V at ss_cold and from 4.60 to 3.12 V at ff_hot, so the diode model is the pessimistic side there. In normal operation an overshoot of PAD above VDD injects into the substrate the same way. |
| lateral well resistance of D_UP | the PDK's `rs_int` scales with area alone | D_UP's stripes are 15.8 um wide, so in silicon its current crowds toward the n+ columns beside each stripe and its forward drop is higher than simulated. |
| BigFET snapback | BSIM4 has none | The rail stays below 2.4 V under +2 kV at every corner, and nothing relies on the lateral npn of the BigFET. Its trigger voltage is not given by the kit's models. |
| metal resistance | the extraction carries capacitance only | Counted by hand from the metal 4 straps (see Layout) and carried in every bench as PDK metal 4 resistors. The wiring from the pads to the clamp is the user's. |
| res_xhigh_po temperature coefficient | ngspice drops it, because the PDK writes the body as a behavioural resistor | The PDK's model gives tc1 = -1.47e-3 - 5e-7 x sheet resistance per K and tc2 = 2.7e-6 per K2 about 25 C (about -2.5e-3 per K at 2 kohm per square). The behavioural model carries it. Without it the cold on-time and the hot release in every transistor figure are pessimistic, and the hot standby current is optimistic by about 12 % at 85 C. |
| body resistance of the extracted BigFET | the PDK's nfet_01v8 gives each device a fixed body resistance | The BigFET's drain junction carries most of the -2 kV current in every run, and its share rests on that fixed resistance (400 extracted fingers carry fifty times more than the schematic's eight instances), not on the substrate. The BigFET has a p+ tap within 7.7 um of every finger, and the reverse diode alone holds 2.7 V at 1.3 A, within the 3 V limit. |
| deep n-well junction of D_P | the PDK has no layout device for it, so no netlist holds it | `make side-runs` (2026-12-24) put it back: under -2 kV it carries under 0.1 mA and leaves the peak unchanged. With VSS held 2.7 V above VDD it carries up to 100 mA (ff_hot) into DRIVE, which is sized for it. |
| D_C's n-well capacitance | Magic extracts it with a fixed coefficient (0.21 pF) | The same side runs put the PDK's n-well junction at its lowest corner in its place: the on-time at ss_cold falls from 668 to 646 ns. |
