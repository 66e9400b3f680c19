v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -60 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -240 -20 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -240 20 0 0 {name=p3 lab=VSS}
T {D_UP, p+ on PAD in an n-well on VDD, 1400 um2:
PS holds 4.5 V at tt through the 0.25 ohm buses and the clamp,
and 0.55 fF/um2 keeps the pair inside 2.5 pF with D_DN.
perim is left at 0 and rs_int set, see the failure log} -40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pd2nw_05v5
area=1400
perim="0 rs_int=600"
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=PAD}
T {D_DN, n+ on PAD in the substrate, 1600 um2:
ND holds 4.5 V at tt; pw2nd costs 0.95 fF/um2 and
rs_int 981 ohm um2, so it is the larger of the two} 260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D2
model=diode_pw2nd_05v5
area=1600
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=PAD}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=VSS}
