* written for tests/test_gate_load.py
.subckt papwell_clamp_leaves VDD VSS
cgate GATE VSS 34f
.ends
