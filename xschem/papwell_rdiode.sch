v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 20 0 0 {name=p3 lab=VSS}
T {D_R, eight n+ stripes 2.65 x 58 um in the substrate, as drawn:
area 153.7 each, 1230 um2 in all, so rs_int (981 ohm um2 / area)
comes to 0.80 ohm; junction and rs_int drop 1.98 V at 1.3 A, ss_cold;
eight stripes keep 928 um of edge facing the p+ columns;
the width is what the 2000 um2 leaves beside three licon rows a column.
perim is left at 0 and rs_int set, see the failure log;
dropping the sidewall current only raises the peak} -40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 2 0 {name=D1
model=diode_pw2nd_05v5
area=153.7
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/diode.sym} 100 0 2 0 {name=D2
model=diode_pw2nd_05v5
area=153.7
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/diode.sym} 200 0 2 0 {name=D3
model=diode_pw2nd_05v5
area=153.7
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=VDD}
C {sky130_fd_pr/diode.sym} 300 0 2 0 {name=D4
model=diode_pw2nd_05v5
area=153.7
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/diode.sym} 400 0 2 0 {name=D5
model=diode_pw2nd_05v5
area=153.7
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/diode.sym} 500 0 2 0 {name=D6
model=diode_pw2nd_05v5
area=153.7
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/diode.sym} 600 0 2 0 {name=D7
model=diode_pw2nd_05v5
area=153.7
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=VDD}
C {sky130_fd_pr/diode.sym} 700 0 2 0 {name=D8
model=diode_pw2nd_05v5
area=153.7
perim="0 rs_int=981"
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 700 30 0 0 {name=l16 lab=VDD}
