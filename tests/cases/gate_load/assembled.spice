* written for tests/test_gate_load.py, in the form of the assembled cell's flat netlist
.subckt papwell_clamp VDD VSS
X0 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 ad=3.3 pd=20.33 as=3.3 ps=20.33 w=20 l=0.15
Cw1 VDD gate 1.9e-13
Cw2 VSS gate 3.4e-13
Cw3 gate xdetector_drive 1.5e-14
Cw4 VDD VSS 1e-12
.ends
