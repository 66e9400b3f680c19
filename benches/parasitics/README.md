# Parasitic bipolar bench

D_P in the detector couples DRIVE to GATE. It is drawn as n+ in an isolated p-well (diode_pw2nd_05v5, 500 um2), with the p-well on DRIVE, the n+ on GATE and a deep n-well under it that is tied to DRIVE. In silicon every junction diode of this kind is the emitter junction of a vertical bipolar transistor. This testbench swaps D_P in copies of the detector for the PDK's own bipolar models and repeats the 10 ns ramp of `benches/ramp.sp` on each copy, to show where the current of M_P ends up. The product netlist keeps the pw2nd diode, and the bench is not part of CI.

## Constructions

| Variant | Deck | D_P modelled as | Emitter | Base | Collector | Emitter area |
|---|---|---|---|---|---|---|
| designed | `designed.sp` | sky130_fd_pr__diode_pw2nd_05v5, as netlisted | | | | 500 um2 |
| pnp | `pnp.sp` | sky130_fd_pr__pnp_05v5_W3p40L3p40, m=43 | DRIVE | GATE | VSS | 497 um2 |
| npn_drive | `npn_drive.sp` | sky130_fd_pr__npn_05v5_W1p00L1p00, m=500 | GATE | DRIVE | DRIVE | 500 um2 |
| npn_vdd | `npn_vdd.sp` | sky130_fd_pr__npn_05v5_W1p00L1p00, m=500 | GATE | DRIVE | VDD | 500 um2 |

The pnp variant is the p+ in n-well construction. Its n-well is GATE and its collector is the substrate, so it has no deep n-well. The two npn variants are the n+ in isolated p-well construction, with the deep n-well as collector. In npn_drive the deep n-well is tied to DRIVE as in the design, which shorts base and collector. The npn_vdd variant ties the deep n-well to VDD instead, as an earlier version of the plan did.

The designed variant uses the netlist from `build/xschem/papwell_detector.spice` unchanged. For the other variants `run.sh` cuts the pw2nd diode out of that netlist and places a subcircuit `papwell_dp` in the site of D_P, which each deck defines. The schematic has no deep n-well junction, because the kit has no layout device for it, so `run.sh` adds one (ps2dn, at the drawn 690 um2) from VSS to a node DNW. The pnp deck shorts DNW to VSS. The npn decks tie DNW to the collector and connect the kit cell's substrate pin to the collector as well, because the added ps2dn diode already models the deep n-well to substrate junction.

The kit's bipolar subcircuits take a `mult` parameter, but it only scales their mismatch terms and does not multiply the device. The ngspice instance multiplier `m` does multiply it, so the decks use `m`. A run with 43 repeated pnp instances gave the same figures as `m=43` to every printed digit.

## Corner and models

Every deck runs at ss, -40 C, res low and cap low, with the supply ramped from 0 to 1.62 V in 10 ns through 10 ohm and a 20 us transient. The PDK files are included one by one from `ss_cold.spice`, which every deck shares, instead of through `.lib ... ss`, which loads nominal resistors and the legacy discrete models. No device here uses the legacy models. The designed row agrees with the ramp figures that signoff reports at ss_cold.

## Running

After `make netlists`, run

```
bash benches/parasitics/run.sh build/parasitics
```

The folder argument is optional and defaults to `build/parasitics`. The script runs two ngspice processes at a time and leaves the logs, the waveforms and `results.md` in that folder. It exits non-zero when ngspice fails, when a waveform is missing or ends before 20 us, or when a figure cannot be measured.

| Figure | Definition |
|---|---|
| t_on | length of the first window in which the clamp current is at or above 10 mA |
| Peak GATE | highest GATE voltage over the record |
| Peak clamp current | highest current drawn from the supply by the clamp |
| Release | time from the start of the ramp until the clamp current stays below 1 mA |

A complete record whose current never reaches 10 mA is reported as an on-time of 0, as in the ramp bench.

## Results

From `make parasitics` (which calls `run.sh`) on 2026-12-24, on the schematic netlists with zero diode perimeter. The designed variant has no deep n-well junction, since the schematic leaves it out, and the others carry the one that `run.sh` adds.

| Variant | D_P construction | t_on (ns) | Peak GATE (V) | Peak clamp current (mA) | Release below 1 mA (us) |
|---|---|---|---|---|---|
| designed | pw2nd diode, deep n-well on DRIVE (as drawn) | 543.8 | 0.721 | 21.8 | 0.73 |
| pnp | p+ in n-well, pnp_05v5_W3p40L3p40 m=43, collector on VSS | 0.0 | 0.668 | 7.6 | 0.46 |
| npn_drive | n+ in p-well, npn_05v5_W1p00L1p00 m=500, collector on DRIVE | 516.5 | 0.719 | 21.3 | 0.70 |
| npn_vdd | n+ in p-well, npn_05v5_W1p00L1p00 m=500, collector on VDD | 1095.2 | 0.716 | 19.9 | 2.29 |

## Consequences for the design

Drawn as p+ in an n-well, D_P would send most of the current of M_P to the substrate. GATE then peaks about 50 mV lower, and at this corner the BigFET never sinks 10 mA, which fails the 500 ns on-time limit of `ramp_on_time`. D_P must therefore stay n+ in an isolated p-well.

With the deep n-well tied to DRIVE, the parasitic npn works as a diode-connected transistor and all of its emitter current reaches GATE. The on-time drops by about 5 % against the pw2nd model and stays above the limit, so the chosen construction holds.

Tying the deep n-well to VDD turns the npn into an emitter follower from VDD. It supplies GATE with gain, which nearly doubles the on-time and lengthens the release. Note that this row depends on the kit cell chosen, because the cell's p-well to deep n-well capacitance, which lies between DRIVE and VDD here, scales with m. A run outside this bench with sky130_fd_pr__npn_05v5_W1p00L2p00 and m=250, made before the diode perimeters were set to zero, gave 1050 ns, against 663 ns for the same cell with the deep n-well on DRIVE. A DC operating point of the npn_vdd deck at 1.62 V, from the same earlier netlist, also drew 0.79 uA of standby current against 0.11 uA for the designed deck, because the npn multiplies the bleed current of R_B into GATE. The DRIVE tie of the design avoids both effects.

## D_UP in PS mode

D_UP, the pad cell's up diode, is p+ on PAD in an n-well on VDD over the p substrate, so it is also the emitter junction of the PDK's vertical pnp, with its collector on VSS. The pad decks `pad_designed.sp` and `pad_pnp.sp` run the +2 kV pulse of the PS mode (VSS grounded, VDD floating on 200 pF) on papwell_pad with the schematic netlists. `run.sh` cuts every pd2nw stripe from PAD to VDD out of `build/xschem/papwell_paddiodes.spice` and puts one instance of `papwell_up` with their summed area (1400 um2) in their place. The designed deck defines it as the pd2nw diode, and the pnp deck as sky130_fd_pr__pnp_05v5_W3p40L3p40 with `m` set to the area over the cell's 11.56 um2 emitter (121), its collector on the cell's VSS. Both decks run at ss_cold and at ff_hot, from `ss_cold.spice` and `ff_hot.spice`, and sense the emitter and collector currents through 0 V sources.

| Figure | Definition |
|---|---|
| PS peak | highest PAD voltage over the 1 us record, VSS being ground |
| To the substrate at the peak | collector current over emitter current at the instant of the PS peak |
| To the substrate over the pulse | collector charge over emitter charge over the whole record |

From `make parasitics` on 2026-12-24, with the schematic netlists, the pad cell's counted straps and the 0.25 ohm buses of papwell_pad:

| Corner | D_UP modelled as | PS peak, PAD to VSS (V) | Peak current into D_UP (A) | To the substrate at the peak (%) | To the substrate over the pulse (%) |
|---|---|---|---|---|---|
| ss_cold | pd2nw diode (as drawn) | 4.159 | 1.287 | none | none |
| ss_cold | pnp_05v5_W3p40L3p40, collector on VSS | 3.209 | 1.288 | 58.7 | 70.1 |
| ff_hot | pd2nw diode (as drawn) | 4.599 | 1.287 | none | none |
| ff_hot | pnp_05v5_W3p40L3p40, collector on VSS | 3.122 | 1.288 | 60.6 | 72.1 |

With the PDK's pnp, about 60 % of D_UP's current at the peak and 70 % of its charge go straight to the substrate instead of through the VDD bus and the clamp, and the PS peak falls by 0.95 V at ss_cold and 1.48 V at ff_hot. The pad rows are judged on the diode model, so they are the pessimistic side of this parasitic in PS mode. The same pnp injects hole current into the substrate whenever PAD overshoots VDD in normal operation, which no row sees. The pnp cell's own high-current terms (its knee current is 0.39 mA a device, against about 11 mA here) set these shares, so they are the PDK model's estimate, not a silicon figure.
