* written for tests/test_gate_load.py
.subckt papwell_clamp_leaves VDD VSS
cgate GATE VSS 30f
cgate_vdd GATE VDD 4f
.ends
