* papwell_clamp_leaves
* papwell_clamp as the leaf-level decks simulate it. the three leaves come from the netlists that
* the configuration gives them, and this level adds what the leaves' own extractions lack
.subckt papwell_clamp_leaves VDD VSS
xdetector VDD GATE VSS papwell_detector
xbigfet bigfet_vdd GATE bigfet_vss papwell_bigfet
xrdiode rdiode_vdd rdiode_vss papwell_rdiode

* stress path
* the extraction carries capacitance only, so each cell's counted straps and cuts, from its
* port straps to its farthest finger or stripe, stand here as kit metal 4 of 0.046 ohm/sq
rbigfet_vdd VDD bigfet_vdd sky130_fd_pr__res_generic_m4 w=1 l=0.52
rbigfet_vss VSS bigfet_vss sky130_fd_pr__res_generic_m4 w=1 l=0.52
rrdiode_vdd VDD rdiode_vdd sky130_fd_pr__res_generic_m4 w=1 l=1.254
rrdiode_vss VSS rdiode_vss sky130_fd_pr__res_generic_m4 w=1 l=4.153

* wire loads
* the GATE route of the assembled cell, 84 um of metal 3 under the VSS strap: its extraction's GATE
* capacitance less the leaves' own, 29.5 fF to VSS, 1.3 to VDD and 0.15 to the detector, all put on VSS
* (make gate-load on the build of 5729ea1, 2026-12-24). make gate-load fails when this line drifts from
* the build by more than 5 %
cgate GATE VSS 30.9f
.ends
