* written for tests/test_gate_load.py
.subckt papwell_detector VDD GATE VSS
Cw0 GATE drive 14 fF
.ends
