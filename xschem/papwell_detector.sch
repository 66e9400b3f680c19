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
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MB[1:50]
L=7.9
W=0.42
nf=1
mult=1
ad="'W * 0.105'"
pd="'W + 0.21'"
as="'W * 0.105'"
ps="'W + 0.21'"
nrd="'0.105 / W'" nrs="'0.105 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l26 lab=VDD,BN[1:49]}
C {devices/lab_pin.sym} 540 0 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 580 30 0 0 {name=l29 lab=BN[1:49],DRIVE}
T {B_P, the standby bleed: fifty pfets in series, gates on VSS, bodies on VDD,
which feed about 30 nA at tt and hold D_P a few hundred mV forward so M_P never sees the full rail.
W 0.42 um is the kit's narrowest; L 7.9 um is the longest below the bin (L 8 to 20 um at W 0.42 um)
whose parameters fail at ss. Fifty such devices give 28 nA at tt; ninety-four gave 15 nA but
only 143 mV of headroom at ss, 85 C, 1.62 V. Inner diffusions are shared and uncontacted:
each holds half of 0.21 um of diffusion on either side; nrd and nrs are that half in squares,
because with nrd=0 ngspice's timestep collapsed in the standby power-up at ss and ff, 85 C} 590 -20 0 0 0.2 0.2 {}
