drc off
source [file join [file dirname [info script]] abstract.tcl]
foreach leaf {papwell_detector papwell_bigfet papwell_rdiode} {
    gds read $leaf.gds
}
file delete -force papwell_clamp.mag
load papwell_clamp -silent

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# a leaf by its own origin
proc place {leaf instance orientation x y} {
    box 0 0 0 0
    getcell $leaf $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $instance
    select clear
}

# one column: the detector at the foot, with D_P's deep n-well kept at the far end from the BigFET,
# then the BigFET, then the reverse diode turned so that its VSS half lies under the VSS strap
set width 59.27
set middle [expr {$width / 2}]
set gap 2.0
set detector_top 77.36
set bigfet_y [expr {$detector_top + $gap + 14.0}]
set rdiode_y [expr {$bigfet_y + 168.325 + $gap}]
set height [expr {$rdiode_y + 33.18}]

set det_x [expr {$width - 55.55 + 0.125}]
set det_y 0.125
place papwell_detector xdetector 0 $det_x $det_y
place papwell_bigfet xbigfet 0 $middle $bigfet_y
place papwell_rdiode xrdiode 90 $middle [expr {$rdiode_y + 16.59}]

# GATE route, from the detector's pin on its west side up the channel beside it to the BigFET's pin
# at the foot of the array: 5 um of metal 2, 4 via2 and 84 um of metal 3, 1.2 um wide. it carries
# the BigFET's gate charge only
set route_x0 1.0
set route_x1 2.2
set pin_y0 [expr {$det_y + 10.6}]
set pin_y1 [expr {$det_y + 11.6}]
set bigfet_pin_x [expr {$middle - 14.775}]
set bigfet_pin_y0 [expr {$bigfet_y - 14.0}]
set bigfet_pin_y1 [expr {$bigfet_y - 12.9}]
rect m2 $route_x0 $pin_y0 [expr {$det_x + 2.0}] $pin_y1
rect via2 [expr {$route_x0 + 0.1}] [expr {$pin_y0 + 0.1}] [expr {$route_x1 - 0.1}] [expr {$pin_y1 - 0.1}]
rect m3 $route_x0 $pin_y0 $route_x1 $bigfet_pin_y1
rect m3 $route_x0 $bigfet_pin_y0 [expr {$bigfet_pin_x + 0.5}] $bigfet_pin_y1

# rail straps, metal 4 over the whole column, VSS on the west and VDD on the east (29.1 um each).
# over the BigFET they are its own port straps, where the rail lands along their length, so its
# counted 0.024 ohm a net starts there. the reverse diode's straps are its own too, turned, with its
# counted 0.0208 ohm from the cell's outer edge. fed from one end of the cell instead, 1.3 A is
# 45 mA/um, under the 120 mA/um of metal 4, but 182 um of strap along the BigFET adds about 0.15 ohm
set strap_west [expr {$middle - 0.5}]
set strap_east [expr {$middle + 0.5}]
rect m4 0 0 $strap_west $height
rect m4 $strap_east 0 $width $height

# detector VDD, from its metal 2 line on the east side to the VDD strap. only D_N's current under
# -2 kV flows here, at most 100 mA, and it enters the line from below through M_P's four source
# via1 at its west end, 25 mA each. the row of 48 via2 runs over the whole line from there, so each
# entry spreads along about 2 um of line on either side (25 mA/um of metal 2) into some 19 via2 in
# all, about 5 mA a cut and 0.18 ohm. the metal 3 plate of 3.3 um carries it sideways at 30 mA/um
# at most to 336 via3, under 1 mA a cut and 0.01 ohm
set vdd_y0 [expr {$det_y + 11.75}]
set vdd_y1 [expr {$det_y + 12.25}]
rect m3 39.1 [expr {$vdd_y0 - 1.4}] 58.7 [expr {$vdd_y1 + 1.4}]
rect via2 39.2 [expr {$vdd_y0 + 0.05}] 58.6 [expr {$vdd_y1 - 0.05}]
rect via3 39.2 [expr {$vdd_y0 - 1.3}] 58.6 [expr {$vdd_y1 + 1.3}]

# detector VSS, from the metal 1 plate that joins D_C's anode to the ground ring, to the VSS
# strap through metal 2 and 3 plates of 8 x 21 um: 1560 via1, 988 via2 and 988 via3, 0.01 ohm
# in all and 0.1 mA a cut at D_N's 100 mA
set plate_x0 [expr {$det_x + 1.2}]
set plate_y0 [expr {$det_y + 41.9}]
set plate_x1 [expr {$plate_x0 + 8.0}]
set plate_y1 [expr {$plate_y0 + 21.0}]
rect m2 $plate_x0 $plate_y0 $plate_x1 $plate_y1
rect m3 $plate_x0 $plate_y0 $plate_x1 $plate_y1
foreach via {via1 via2 via3} {
    rect $via [expr {$plate_x0 + 0.1}] [expr {$plate_y0 + 0.1}] [expr {$plate_x1 - 0.1}] [expr {$plate_y1 - 0.1}]
}

# ports
box values 0um 0um [format %.3fum $strap_west] [format %.3fum $height]
label VSS c metal4
port make 2
port class inout
port use ground
box values [format %.3fum $strap_east] 0um [format %.3fum $width] [format %.3fum $height]
label VDD c metal4
port make 1
port class inout
port use power

select top cell
gds write papwell_clamp.gds
write_abstract papwell_clamp $width $height
quit -noprompt
