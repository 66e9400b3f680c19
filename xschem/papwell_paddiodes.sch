v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -60 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -240 -20 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -240 20 0 0 {name=p3 lab=VSS}
T {D_UP, p+ on PAD in an n-well on VDD, three stripes 15.82 x 29.5 um as drawn:
area 466.69 each, 1400 um2 in all, so PS holds 4.5 V at tt through
the 0.25 ohm buses and the clamp, and 0.55 fF/um2 keeps the pair
inside 2.5 pF with D_DN; wide stripes keep the drawn perimeter to
272 um (21 fF of sidewall) and PAD's wiring capacitance down.
perim is left at 0 and rs_int set, see the failure log} -40 -240 0 0 0.2 0.2 {}
T {D_DN, n+ on PAD in the substrate, three stripes 13.5 x 39.5 um as drawn:
area 533.25 each, 1600 um2 in all, so ND holds 4.5 V at tt; pw2nd costs
0.95 fF/um2 and rs_int 981 ohm um2, so it is the larger of the two;
318 um of drawn perimeter (12 fF of sidewall).
perim is left at 0 and rs_int set, see the failure log} 460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pd2nw_05v5
area=466.69
perim="0 rs_int=600"
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=PAD}
C {sky130_fd_pr/diode.sym} 100 0 0 0 {name=D2
model=diode_pd2nw_05v5
area=466.69
perim="0 rs_int=600"
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=PAD}
C {sky130_fd_pr/diode.sym} 200 0 0 0 {name=D3
model=diode_pd2nw_05v5
area=466.69
perim="0 rs_int=600"
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=PAD}
C {sky130_fd_pr/diode.sym} 500 0 0 0 {name=D4
model=diode_pw2nd_05v5
area=533.25
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=PAD}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/diode.sym} 600 0 0 0 {name=D5
model=diode_pw2nd_05v5
area=533.25
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=PAD}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/diode.sym} 700 0 0 0 {name=D6
model=diode_pw2nd_05v5
area=533.25
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l11 lab=PAD}
C {devices/lab_pin.sym} 700 30 0 0 {name=l12 lab=VSS}
