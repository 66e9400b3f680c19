.subckt papwell_detector VDD GATE VSS
.ends papwell_detector
