v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written for tests/test_symbols.py: one clamp and one pad cell, as a chip schematic places them} -200 -200 0 0 0.3 0.3 {}
C {papwell_clamp.sym} 0 0 0 0 {name=xclamp}
C {papwell_paddiodes.sym} 200 0 0 0 {name=xpad}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l1 lab=VCCD}
C {devices/lab_pin.sym} 0 60 0 0 {name=l2 lab=VSSD}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l3 lab=VCCD}
C {devices/lab_pin.sym} 200 60 0 0 {name=l4 lab=VSSD}
C {devices/lab_pin.sym} 120 0 0 0 {name=l5 lab=IO}
