v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -20 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -240 20 0 0 {name=p3 lab=VSS}
T {BigFET, 8 x 1000 um at L 0.15 in 20 um fingers;
sinks 1.3 A at 1 V with GATE at 2 V and 10 mA at 0.7 V cold.
each instance stays under the model's 1010 um bin} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=1000
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M2
L=0.15
W=1000
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 130 0 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 170 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 170 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3
L=0.15
W=1000
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=GATE}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M4
L=0.15
W=1000
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 430 0 0 0 {name=l14 lab=GATE}
C {devices/lab_pin.sym} 470 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 470 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5
L=0.15
W=1000
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=GATE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M6
L=0.15
W=1000
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 730 0 0 0 {name=l22 lab=GATE}
C {devices/lab_pin.sym} 770 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 770 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7
L=0.15
W=1000
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=GATE}
C {devices/lab_pin.sym} 920 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M8
L=0.15
W=1000
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l30 lab=GATE}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l32 lab=VSS}
