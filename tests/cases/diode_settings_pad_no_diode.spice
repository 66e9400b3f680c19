* written for tests/test_diode_settings.py: a cell with wiring only
.subckt papwell_paddiodes PAD VDD VSS
Cw0 PAD VSS 3.1e-14
.ends papwell_paddiodes
