v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 0 220 0 {lab=GATE}
C {devices/iopin.sym} -240 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 20 0 0 {name=p2 lab=VSS}
C {papwell_detector.sym} 0 0 0 0 {name=xdetector}
C {papwell_bigfet.sym} 300 0 0 0 {name=xbigfet}
C {papwell_rdiode.sym} 500 0 0 0 {name=xrdiode}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 60 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 300 60 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 500 60 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 150 0 3 0 {name=l7 lab=GATE}
