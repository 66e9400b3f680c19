# Papwell

Papwell is a 1.8 V power-rail ESD clamp for the always-on domain of a SKY130 microcontroller. A wide nfet_01v8 (the BigFET) sits between VDD and VSS, and a diode-inserted RC detector turns it on for about a microsecond when VDD rises in nanoseconds, as under human-body-model stress, while it stays off through a normal power-up. A kit diode from VSS to VDD carries negative stress. The detector follows the diode-inserted ESD detection circuit of C.-T. Yeh and M.-D. Ker, "Power-Rail ESD Clamp Circuit With Ultralow Standby Leakage Current and High Area Efficiency in Nanometer CMOS Technology" (IEEE Transactions on Electron Devices, 2012), Section III.

In standby the timer node TIMER sits at VDD, so the trigger driver M_P has no gate drive. A series diode D_P between M_P's drain (DRIVE) and the BigFET gate (GATE) takes a few hundred millivolts, so that no detector transistor sees the full rail. A bleed resistor R_B sets that drop, and R_G holds GATE at VSS. When VDD steps up faster than the timer can follow, M_P conducts and charges GATE through D_P until TIMER has recovered to within M_P's threshold of VDD.

```
VDD ──┬───────────┬──────────────┬──────────────────┬───────────┬──
      R_T         M_P (S, body)  R_B                │ drain     │ cathode
      │           │              │                  │           │
TIMER ├───────────┤ gate         │        BigFET ───┤ gate      D_R
      D_C         │ drain = DRIVE├──┐               │ source    │ anode
      │           D_P (anode)       │ deep n-well   │           │
      │           │ cathode = GATE  D_N             │           │
      │           ├── R_G ──┐       │               │           │
VSS ──┴───────────┴─────────┴───────┴───────────────┴───────────┴──
```

The clamp has two ports, VDD and VSS. Every cell shares the substrate with VSS.

| cell | view | ports | contents |
|---|---|---|---|
| papwell_detector | xschem schematic | VDD GATE VSS | R_T, D_C, M_P, D_P with its deep n-well junction D_N, R_G, R_B |
| papwell_bigfet | xschem schematic | VDD GATE VSS | eight nfet_01v8 of 1000 um at L 0.15 um |
| papwell_rdiode | xschem schematic | VDD VSS | eight diode_pw2nd_05v5 stripes |
| papwell_clamp | hand-written SPICE | VDD VSS | the three cells and the estimated wire loads |

| device | kit device | size |
|---|---|---|
| R_T | res_xhigh_po_0p35 | four segments of 60 um, about 1.8 Mohm |
| D_C | diode_pd2nw_05v5, reverse biased | 1800 um2 |
| M_P | pfet_01v8 | W 60 um in six fingers, L 0.25 um |
| D_P | diode_pw2nd_05v5 in an isolated p-well, deep n-well on DRIVE | 500 um2 |
| D_N | model__parasitic__diode_ps2dn (deep n-well to substrate) | 900 um2 |
| R_G | res_xhigh_po_0p35 | 7 um, about 50 kohm |
| R_B | res_xhigh_po_0p35 | eight segments of 200 um, about 12 Mohm |
| BigFET | nfet_01v8 | 8 x 1000 um, 20 um fingers, L 0.15 um |
| D_R | diode_pw2nd_05v5 | eight stripes of 2 x 60 um |

## Results

Every figure below is from the schematic netlists with the kit's models and is untrimmed. Nothing is drawn yet, so no figure comes from an extracted layout or from the behavioural model. The figures of every row but the two HBM peaks are from `make signoff` (the sign-off run of `signoff/papwell.toml`) on 2026-12-23. The HBM peaks are from `signoff sim` runs of hbm_pos and hbm_neg at each corner on the same day, made before the locked HBM rows carried their reason for an unpowered deck. Worst is the worst value over the locked corners tt, ss_cold, ss_hot and ff_hot.

| row | limit | worst | at | source |
|---|---|---|---|---|
| clamp_typical, +2 kV peak at tt | at most 4.5 V | 2.11 V | tt | schematic, make signoff |
| hbm_pos_peak, +2 kV peak | at most 4.5 V | 2.28 V | ss_cold | schematic, signoff sim |
| hbm_neg_peak, -2 kV peak | at most 3 V | 1.70 V | ss_cold | schematic, signoff sim |
| ramp_on_time, 10 mA window on a 10 ns ramp | at least 500 ns | 689 ns | ss_cold | schematic, make signoff |
| ramp_release, below 1 mA after the ramp | at most 5 us | 4.10 us | ff_hot | schematic, make signoff |
| powerup_current, 20 us power-up | at most 100 uA | 0.68 uA | ss_hot | schematic, make signoff |
| step_gate_lift, 300 mV step in 1 ns | at most 300 mV | 88 mV | ff_hot | schematic, make signoff |
| step_recovery, within 1 uA of standby | at most 2 us | 0.014 us | ss_hot | schematic, make signoff |
| standby_typical | at most 300 nA | 120 nA | tt | schematic, make signoff |
| standby_mismatch, 30 fixed-seed samples | at most 300 nA | 120.3 nA | tt, sample 14 | schematic, make signoff |
| standby_fast_hot | at most 40 uA | 154 nA | ff_hot | schematic, make signoff |
| standby_driver_headroom (project row), M_P's voltages below the rail | at least 150 mV | 263 mV | ff_hot | schematic, make signoff |
| model_agreement | at most 10 % | not built | | |
| hbm_pos_stretch, +2 kV peak at tt (stretch) | at most 4.0 V | 2.11 V | tt | schematic, make signoff |

Standby current is almost all bleed through R_B (about 115 nA at tt). The 10 ns ramp is the binding row. At ss_cold the window is set by how fast the timer recovers to within M_P's threshold of VDD, and at ff_hot the release is set by the slowest timer with the strongest M_P.

![10 ns ramp at ss_cold](doc/img/ramp_ss_cold.png)

![10 ns ramp at ff_hot](doc/img/ramp_ff_hot.png)

![+2 kV pulse at tt](doc/img/hbm_pos_tt.png)

The plots are made by `make plots` (`doc/plots.py`) from one `signoff sim` run of each bench shown, and are from the schematic.

## Open items

`signoff/pending` lists every row or part not met or not built, with its reason, and CI prints it. The behavioural model and its agreement row, the layouts of papwell_detector and papwell_bigfet with their DRC, LVS and extracted runs, the layout fault and the remaining corner crossings are not built yet.

## Use

The project needs `signoff`, the sign-off command, on PATH. It also needs ngspice, xschem and the SKY130 PDK under `$PDK_ROOT` (with `PDK=sky130A`), and Python 3 with NumPy. pytest runs the tests, and matplotlib is needed only for `make plots`. Only a sign-off run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, `bash .ci/run` installs what the tests use and runs them. After that, two commands do the work:

```
make signoff     # netlists from the schematics, then signoff run on signoff/papwell.toml
make test        # unit tests, then make signoff
```

| target | what it does |
|---|---|
| `make netlists` | netlists the three xschem cells into `build/xschem` |
| `make signoff` | the sign-off run, every bench at every locked corner, the mismatch run and the planted faults |
| `make test` | pytest, then `make signoff` |
| `make parasitics` | the side bench in which the kit's bipolars stand in for D_P at ss, -40 C (`benches/parasitics/README.md`) |
| `make plots` | the datasheet plots in `doc/img` |

## Benches

Each bench is a plain ngspice deck in `benches/`. It includes `spice/papwell_clamp.spice` and reads the clamp current through a 0 V source at the clamp's VDD port, so rail capacitors are never counted. `benches/figures.py` computes the figures from the waveforms each deck writes. A measurement that cannot be made (a missing or cut record, a current still above its level at the end, a record that has not settled) exits with an error and prints no figure.

| bench | stimulus | figures |
|---|---|---|
| hbm_pos | 0 to +2 kV in 10 ns, 100 pF, 1.5 kohm, 200 pF rail, 1 us | vpeak_v |
| hbm_neg | the same at -2 kV | vpeak_v (VSS above VDD) |
| ramp | 0 to the corner's supply in 10 ns through 10 ohm, 20 us | t_on_ns, t_release_us |
| powerup | 0 to the supply in 20 us through 10 ohm, 200 pF rail, 60 us | ipeak_ua |
| step | supply through 1 ohm with 200 pF, settled, then +300 mV in 1 ns at 60 us, 20 us after | gate_lift_mv, t_recover_us |
| standby | 20 us ramp to the supply, 200 us, average of the last 10 us | istandby_na, mp_headroom_mv |

Two planted faults in `tests/faults/` (D_P reversed, and R_T drawn at a tenth of its length) must each fail ramp_on_time. The design review is in `doc/design_review.rst`, and the failures met during design, including two workarounds for the kit's diode models in ngspice, are in `doc/failures.md`.
