* written for tests/test_gate_load.py
.subckt papwell_bigfet VDD GATE VSS
C0 GATE VDD 1.88e-13
C1 GATE VSS 3.1e-13
.ends
