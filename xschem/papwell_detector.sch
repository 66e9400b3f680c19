v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer} -20 -120 0 0 0.4 0.4 {}
T {trigger driver and series diode} 260 -120 0 0 0.4 0.4 {}
T {standby bleed} 520 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -20 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -240 20 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R1
L=60
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=T1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 100 0 0 {name=R2
L=60
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l4 lab=T1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l5 lab=T2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=R3
L=60
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l7 lab=T2}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8 lab=T3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=R4
L=60
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l10 lab=T3}
C {devices/lab_pin.sym} 0 330 0 0 {name=l11 lab=TIMER}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=VSS}
T {R_T, four segments for folding;
1.8 Mohm with D_C gives tau near 2 us} 30 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 120 400 0 0 {name=D1
model=diode_pd2nw_05v5
area=1440
perim="0 rs_int=600"
spiceprefix=X
}
C {devices/lab_pin.sym} 120 370 0 0 {name=l13 lab=TIMER}
C {devices/lab_pin.sym} 120 430 0 0 {name=l14 lab=VSS}
T {D_C, reverse biased, 1.0 pF near 0 V and 0.7 pF at 1.8 V;
its n-well adds about 0.2 pF to the substrate once drawn, which the schematic lacks.
with that, about nine times M_P's gate at the start of a ramp, where coupling counts} 140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1
L=0.25
W=60
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 lab=TIMER}
C {devices/lab_pin.sym} 320 0 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l18 lab=DRIVE}
T {M_P, L 0.25 for |Vtp| near 1.05 V;
60 um stays in triode at 20 uA} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 320 150 2 0 {name=D2
model=diode_pw2nd_05v5
area=500
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 320 120 0 0 {name=l19 lab=DRIVE}
C {devices/lab_pin.sym} 320 180 0 0 {name=l20 lab=GATE}
T {D_P, p-well on DRIVE in its own deep n-well, also on DRIVE,
so the parasitic npn has base and collector shorted;
500 um2 drops under 0.8 V at 20 uA cold.
perim is left at 0 and rs_int set on every diode,
see the failure log; the sidewall is 4 % of this junction} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 450 0 0 {name=R5
L=7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 420 0 0 {name=l23 lab=GATE}
C {devices/lab_pin.sym} 320 480 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 300 450 0 0 {name=l25 lab=VSS}
T {R_G, about 50 kohm, so R_G C_G stays under 0.7 us} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 0 0 0 {name=R6
L=200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 560 30 0 0 {name=l27 lab=B1}
C {devices/lab_pin.sym} 540 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 100 0 0 {name=R7
L=200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 70 0 0 {name=l29 lab=B1}
C {devices/lab_pin.sym} 560 130 0 0 {name=l30 lab=B2}
C {devices/lab_pin.sym} 540 100 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 200 0 0 {name=R8
L=200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 170 0 0 {name=l32 lab=B2}
C {devices/lab_pin.sym} 560 230 0 0 {name=l33 lab=B3}
C {devices/lab_pin.sym} 540 200 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 300 0 0 {name=R9
L=200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 270 0 0 {name=l35 lab=B3}
C {devices/lab_pin.sym} 560 330 0 0 {name=l36 lab=B4}
C {devices/lab_pin.sym} 540 300 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 400 0 0 {name=R10
L=200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 370 0 0 {name=l38 lab=B4}
C {devices/lab_pin.sym} 560 430 0 0 {name=l39 lab=B5}
C {devices/lab_pin.sym} 540 400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 500 0 0 {name=R11
L=200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 470 0 0 {name=l41 lab=B5}
C {devices/lab_pin.sym} 560 530 0 0 {name=l42 lab=B6}
C {devices/lab_pin.sym} 540 500 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 600 0 0 {name=R12
L=200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 570 0 0 {name=l44 lab=B6}
C {devices/lab_pin.sym} 560 630 0 0 {name=l45 lab=B7}
C {devices/lab_pin.sym} 540 600 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 700 0 0 {name=R13
L=200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 670 0 0 {name=l47 lab=B7}
C {devices/lab_pin.sym} 560 730 0 0 {name=l48 lab=DRIVE}
C {devices/lab_pin.sym} 540 700 0 0 {name=l49 lab=VSS}
T {R_B, about 12 Mohm, holds D_P a few hundred mV
forward in standby so M_P never sees the full rail} 590 -20 0 0 0.2 0.2 {}
