drc off
source [file join [file dirname [info script]] abstract.tcl]
file delete -force papwell_paddiodes.mag
load papwell_paddiodes

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc clear {layers x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    foreach layer $layers {
        erase $layer
    }
}

# resistance at 1.3 A, counted cut by cut and by squares: licon 585 ohm to p+ and 185 to n+, mcon 9.3,
# via1 4.5, via2 and via3 3.41; li 12.8, metal 1 and 2 0.125, metal 3 and 4 0.047 ohm/sq.
# assumed spread: every cut of an array carries the same current; each stripe or column takes its share
# under its own strap and drains it evenly along its length; the pad and each rail land on their metal 4
# strap along its length. where licon and mcon arrays keep their own pitches, the li landing is one
# square a licon. from the port strap to the farthest stripe's or column's contacts:
#   PAD, D_UP side  strap 0.0025 + fingers 0.0135 = straps 0.0160; via3 0.0037 + via2 0.0009 + via1 0.0005
#                   + mcon 0.0009 + li landing 0.0011 + licon 0.0504 = cuts 0.0575; in all 0.0735 ohm
#   PAD, D_DN side  strap 0.0025 + fingers 0.0255 = straps 0.0280; via3 0.0047 + via2 0.0011 + via1 0.0007
#                   + mcon 0.0009 + li landing 0.0011 + licon 0.0156 = cuts 0.0241; in all 0.0522 ohm
#   VDD             strap 0.0021 + stacks 0.0107 = straps 0.0128; via3 0.0055 + via2 0.0020 + via1 0.0018
#                   + mcon 0.0020 + li landing 0.0028 + licon 0.0407 = cuts 0.0549; in all 0.0677 ohm
#   VSS             strap 0.0021 + stacks 0.0071 = straps 0.0092; via3 0.0041 + via2 0.0009 + via1 0.0007
#                   + mcon 0.0010 + li landing 0.0014 + licon 0.0656 = cuts 0.0738; in all 0.0830 ohm
# only one diode conducts at a time, so the pad level carries PAD at the D_UP side's 0.0735 ohm, and
# benches/paddiodes_forward.sp carries each side at its own figure.
# PAD's wiring capacitance sets the plan as much as these figures do. Magic counts about 0.13 fF per um of
# stripe edge, mostly fringe between one net's li and metal 1 and the other net's diffusion and well, and
# that barely falls with the spacing that margins or narrower metal can buy here. So each diode is three
# wide stripes, the pad metal stays in the middle of its stripes, and the rail straps cross the pad
# fingers where these have no metal 3: 74.8 fF on PAD in all (53.6 to VDD, 21.3 to VSS).

# stripe plans
set up_count 3
set up_width 15.82
set up_length 29.5
set up_rows 14
set dn_count 3
set dn_width 13.5
set dn_length 39.5
set dn_rows 19
set ring_rows 3

# pad contacts kept this far inside each stripe edge, and the pad fingers' width on metal 2 and 3
set up_margin 0.3
set dn_margin 1.0
set up_finger 10.0
set dn_finger 6.0

# rail contacts: licon rows left out on each side of a column, and how far the rail stacks stay
# inside their column except under their own strap
set up_inset 1
set dn_inset 0
set stack_inset 1.0

# metal 4 straps: the rail straps' height across the middle of their diode, how far the pad strap
# reaches over the stripes, and the gap left between a strap and the other net's metal 3
set rail_band 6.0
set pad_reach 3.0
set clearance 1.0

# y plan, from the gap between the n-well and the p+ ring
set up_bottom 0.755
set up_top [expr {$up_bottom + $up_length}]
set dn_top -0.575
set dn_bottom [expr {$dn_top - $dn_length}]
set band [expr {0.34 * $ring_rows - 0.17}]
set well_top [expr {$up_top + 0.34 + $band + 0.18}]
set floor [expr {$dn_bottom - 0.34 - $band - 0.125}]

# x plan of one diode: stripe left edges and column extents, centred on x = 0
proc plan {count width rows} {
    set column [expr {0.34 * $rows - 0.17}]
    set pitch [expr {$width + 0.68 + $column}]
    set first [expr {-(($count - 1) * $pitch + $width) / 2}]
    set stripes {}
    set columns [list [list [expr {$first - 0.34 - $column}] [expr {$first - 0.34}]]]
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$first + $pitch * $j}]
        lappend stripes $x
        lappend columns [list [expr {$x + $width + 0.34}] [expr {$x + $width + 0.34 + $column}]]
    }
    return [list $stripes $columns]
}
lassign [plan $up_count $up_width $up_rows] up_stripes up_columns
lassign [plan $dn_count $dn_width $dn_rows] dn_stripes dn_columns
set up_left [lindex $up_columns 0 0]
set up_right [lindex $up_columns end 1]
set dn_left [lindex $dn_columns 0 0]
set dn_right [lindex $dn_columns end 1]
set left [expr {min($up_left - 0.18, $dn_left - 0.125)}]
set right [expr {-$left}]

# stripes from the kit's generators, flattened so that the ring's li and the pad contacts near each
# edge can be taken out. each stripe's guard ring is drawn without contacts and lies inside the tap
# columns and ring rows drawn below
proc stripe {device name x y width length margin diffusion contact} {
    box values [format %.3fum [expr {$x - 0.425}]] [format %.3fum [expr {$y - 0.425}]] \
        [format %.3fum [expr {$x - 0.425}]] [format %.3fum [expr {$y - 0.425}]]
    magic::gencell sky130::$device $name w $width l $length elc 0 erc 0 etc 0 ebc 0 guard 0
    select cell $name
    flatten -doinplace
    select clear
    clear li [expr {$x - 0.51}] [expr {$y - 0.51}] [expr {$x - 0.34}] [expr {$y + $length + 0.51}]
    clear li [expr {$x + $width + 0.34}] [expr {$y - 0.51}] [expr {$x + $width + 0.51}] [expr {$y + $length + 0.51}]
    clear li [expr {$x - 0.51}] [expr {$y - 0.51}] [expr {$x + $width + 0.51}] [expr {$y - 0.34}]
    clear li [expr {$x - 0.51}] [expr {$y + $length + 0.34}] [expr {$x + $width + 0.51}] [expr {$y + $length + 0.51}]
    foreach {x0 x1} [list $x [expr {$x + $margin}] [expr {$x + $width - $margin}] [expr {$x + $width}]] {
        clear [list $contact mcon li m1] $x0 [expr {$y - 0.1}] $x1 [expr {$y + $length + 0.1}]
        rect $diffusion $x0 $y $x1 [expr {$y + $length}]
    }
}
set j 0
foreach x $up_stripes {
    stripe sky130_fd_pr__diode_pd2nw_05v5 up$j $x $up_bottom $up_width $up_length $up_margin pdiode pdic
    incr j
}
set j 0
foreach x $dn_stripes {
    stripe sky130_fd_pr__diode_pw2nd_05v5 dn$j $x $dn_bottom $dn_width $dn_length $dn_margin ndiode ndic
    incr j
}

# tap columns: licons 0.34 apart across and 0.36 along, an mcon over each at 0.36 both ways, so the
# outermost of 19 sit 0.18 um apart, counted as a landing of one li square
proc column {tap contact x0 x1 y0 y1 cut0 cut1 metal0 metal1 inset} {
    rect $tap $x0 $y0 $x1 $y1
    set x0 [expr {$x0 + 0.34 * $inset}]
    set x1 [expr {$x1 - 0.34 * $inset}]
    set rows [expr {int(round(($x1 - $x0 + 0.17) / 0.34))}]
    set centre [expr {($x0 + $x1) / 2}]
    set span [expr {0.36 * $rows - 0.19}]
    rect li [expr {min($x0, $centre - $span / 2)}] $y0 [expr {max($x1, $centre + $span / 2)}] $y1
    set count [expr {int(floor(($cut1 - $cut0 - 0.17) / 0.36 + 1e-6)) + 1}]
    set low [expr {($cut0 + $cut1) / 2 - (($count - 1) * 0.36 + 0.17) / 2}]
    for {set r 0} {$r < $count} {incr r} {
        set y [expr {$low + 0.36 * $r}]
        rect $contact $x0 $y $x1 [expr {$y + 0.17}]
        rect mcon [expr {$centre - $span / 2}] $y [expr {$centre + $span / 2}] [expr {$y + 0.17}]
    }
    rect m1 [expr {$centre - $span / 2 - 0.06}] [expr {min($metal0, $low - 0.06)}] [expr {$centre + $span / 2 + 0.06}] \
        [expr {max($metal1, $low + 0.36 * ($count - 1) + 0.23)}]
}

# ring rows: licons 0.36 apart along the row, the rows 0.34 apart, an mcon over each
proc ring {tap contact x0 x1 y0 y1 metal} {
    set rows [expr {int(round(($y1 - $y0 + 0.17) / 0.34))}]
    set centre [expr {($y0 + $y1) / 2}]
    set span [expr {0.36 * $rows - 0.19}]
    rect $tap $x0 $y0 $x1 $y1
    set count [expr {int(floor(($x1 - $x0 - 0.41) / 0.36 + 1e-6)) + 1}]
    set low [expr {($x0 + $x1) / 2 - (($count - 1) * 0.36 + 0.17) / 2}]
    if {$metal} {
        rect li $x0 [expr {min($y0, $centre - $span / 2)}] $x1 [expr {max($y1, $centre + $span / 2)}]
    } else {
        rect li $x0 $y0 $x1 $y1
    }
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$low + 0.36 * $n}]
        rect $contact $x $y0 [expr {$x + 0.17}] $y1
        if {$metal} {
            rect mcon $x [expr {$centre - $span / 2}] [expr {$x + 0.17}] [expr {$centre + $span / 2}]
        }
    }
    if {$metal} {
        rect m1 [expr {$low - 0.06}] [expr {$centre - $span / 2 - 0.03}] [expr {$low + 0.36 * ($count - 1) + 0.23}] \
            [expr {$centre + $span / 2 + 0.03}]
    }
}

# D_UP's n-well on VDD: four n+ columns of 12 x 83 licon and mcon pairs (two of the 14 rows left out),
# three ring rows of 188 along the top, 4548 in all (185 / 4548 = 0.0407 ohm, 9.3 / 4548 = 0.0020 ohm,
# 0.29 mA a cut). the ring row beside D_DN's ring is tied through li alone and not counted
rect nwell [expr {$up_left - 0.18}] 0.065 [expr {$up_right + 0.18}] $well_top
foreach c $up_columns {
    lassign $c x0 x1
    column nsd nsc $x0 $x1 0.245 [expr {$up_top + 0.34}] [expr {$up_bottom - 0.13}] [expr {$up_top + 0.13}] \
        $up_bottom [expr {$up_top + 0.4}] $up_inset
}
ring nsd nsc $up_left $up_right [expr {$up_top + 0.34}] [expr {$up_top + 0.34 + $band}] 1
ring nsd nsc $up_left $up_right 0.245 0.415 0

# D_DN's p+ columns and ring on VSS: four columns of 19 x 110 pairs and three ring rows of 187, 8921 in
# all (585 / 8921 = 0.0656 ohm, 9.3 / 8921 = 0.0010 ohm, 0.15 mA a cut); its inner ring row as D_UP's
foreach c $dn_columns {
    lassign $c x0 x1
    column psd psc $x0 $x1 [expr {$dn_bottom - 0.34}] -0.235 [expr {$dn_bottom - 0.13}] [expr {$dn_top + 0.13}] \
        [expr {$dn_bottom - 0.4}] $dn_top $dn_inset
}
ring psd psc $dn_left $dn_right [expr {$dn_bottom - 0.34 - $band}] [expr {$dn_bottom - 0.34}] 1
ring psd psc $dn_left $dn_right -0.235 -0.065 0

# metal 4 straps across the whole width, 68.22 um: PAD over the double ring (7.33 um), VDD and VSS across
# the middle of their diode (6 um). drained evenly by their via3 from the edge where the rail lands:
# 0.0025 ohm on PAD and 0.0021 on each rail, 19 mA per um. fed from one end a strap would carry 217 mA per
# um, over the 120 allowed, so each net must land on its strap along the strap's length
set pad_low [expr {$dn_top - $pad_reach}]
set pad_high [expr {$up_bottom + $pad_reach}]
set vdd_centre [expr {($up_bottom + $up_top) / 2}]
set vdd_low [expr {$vdd_centre - $rail_band / 2}]
set vdd_high [expr {$vdd_centre + $rail_band / 2}]
set vss_centre [expr {($dn_bottom + $dn_top) / 2}]
set vss_low [expr {$vss_centre - $rail_band / 2}]
set vss_high [expr {$vss_centre + $rail_band / 2}]

# pad fingers: metal 2 along every stripe, metal 3 over it except under the rail strap and 1 um beside
# it, joined by a metal 3 plate over the double ring, where via3 takes them to the PAD strap.
# D_UP: three stripes of 45 x 86 licons, 11610 (0.0504 ohm, 0.11 mA a cut), 10332 mcon, 8184 via1,
# 3600 via2; via3 930 on the plate and D_UP's finger ends (0.0037 ohm, 1.4 mA a cut). each finger takes
# 433 mA, 389 of it past the strap's edge, and drains it over 26.5 um: metal 3 and 2 10 um wide and
# metal 1 15.3 um, 415 S um (202 S um on the 8 um bridge without metal 3), 17.6 mV, 0.0135 ohm; at the
# strap's edge 20 mA per um on metal 3, 8 on metal 2 and 1, 11 on metal 2 at the bridge.
# D_DN: three stripes of 34 x 116 licons, 11832 (0.0156 ohm), 10464 mcon, 6480 via1, 3150 via2, via3 720 on the plate and D_DN's
# finger ends (0.0047 ohm, 1.8 mA a cut). 400 of each finger's 433 mA run 36.5 um past the strap on
# 6 um fingers over 11.6 um of metal 1, 268 S um (140 on the bridge), 33.2 mV, 0.0255 ohm; 32 mA per um
# on metal 3, 12 on metal 2 and 1, 15 on metal 2 at the bridge
proc finger {x0 x1 y0 y1 m3} {
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    foreach {low high} $m3 {
        rect m3 $x0 $low $x1 $high
        rect via2 [expr {$x0 + 0.1}] [expr {max($low, $y0) + 0.1}] [expr {$x1 - 0.1}] [expr {min($high, $y1) - 0.1}]
    }
}
foreach x $up_stripes {
    set centre [expr {$x + $up_width / 2}]
    finger [expr {$centre - $up_finger / 2}] [expr {$centre + $up_finger / 2}] [expr {$up_bottom + 0.03}] [expr {$up_top - 1.0}] \
        [list $dn_top [expr {$vdd_low - $clearance}] [expr {$vdd_high + $clearance}] [expr {$up_top - 1.0}]]
    rect via3 [expr {$centre - $up_finger / 2 + 0.1}] [expr {$up_bottom + 0.1}] [expr {$centre + $up_finger / 2 - 0.1}] [expr {$pad_high - 0.1}]
}
foreach x $dn_stripes {
    set centre [expr {$x + $dn_width / 2}]
    finger [expr {$centre - $dn_finger / 2}] [expr {$centre + $dn_finger / 2}] [expr {$dn_bottom + 1.0}] [expr {$dn_top - 0.03}] \
        [list [expr {$dn_bottom + 1.0}] [expr {$vss_low - $clearance}] [expr {$vss_high + $clearance}] $up_bottom]
    rect via3 [expr {$centre - $dn_finger / 2 + 0.1}] [expr {$pad_low + 0.1}] [expr {$centre + $dn_finger / 2 - 0.1}] [expr {$dn_top - 0.1}]
}
set plate_left [expr {min([lindex $up_stripes 0], [lindex $dn_stripes 0]) + 0.5}]
set plate_right [expr {-$plate_left}]
rect m3 $plate_left $dn_top $plate_right $up_bottom
rect via3 [expr {$plate_left + 0.1}] [expr {$dn_top + 0.1}] [expr {$plate_right - 0.1}] [expr {$up_bottom - 0.1}]

# rail stacks on metal 2 and 3 along every column, from the outer ring to 1 um short of the pad strap,
# stepping up to metal 4 under their own strap only, where metal 3 covers the whole column.
# VDD: each column takes 325 mA under the strap; the run up to the ring, 11.9 um of metal 3 and 2
# 2.59 um wide and metal 1 4.25 um (110 S um), carries 153 mA with the ring's share: 10.5 mV, then 3.5 mV
# along the ring plate to the contacts between two columns; 30 mA per um on metal 3 and 11 on metal 2
# and 1 at the strap's edge. the run down to the double ring, its last 4.1 um on metal 1 alone, 7.8 mV.
# 616 via3 (0.0055 ohm, 2.1 mA a cut), 1705 via2 (0.0020), 2451 via1 (0.0018 ohm).
# VSS: 325 mA a column on 4.29 um of metal 3 and 2 and 6.77 um of metal 1 (180 S um); the run down to
# the ring carries 148 mA over 16.9 um, 7.9 mV and 1.3 mV along the ring plate, 17 mA per um on metal 3;
# the run up 6.8 mV. 840 via3 (0.0041 ohm, 1.5 mA a cut), 3728 via2 (0.0009), 6035 via1 (0.0007 ohm)
proc stack {x0 x1 y0 y1 low high} {
    set inner0 [expr {$x0 + $::stack_inset}]
    set inner1 [expr {$x1 - $::stack_inset}]
    rect m2 $inner0 $y0 $inner1 $y1
    rect m3 $inner0 $y0 $inner1 $y1
    rect via1 [expr {$inner0 + 0.06}] [expr {$y0 + 0.06}] [expr {$inner1 - 0.06}] [expr {$y1 - 0.06}]
    rect via2 [expr {$inner0 + 0.1}] [expr {$y0 + 0.1}] [expr {$inner1 - 0.1}] [expr {$y1 - 0.1}]
    rect m3 $x0 $low $x1 $high
    rect via3 [expr {$x0 + 0.1}] [expr {$low + 0.1}] [expr {$x1 - 0.1}] [expr {$high - 0.1}]
}
foreach c $up_columns {
    lassign $c x0 x1
    stack $x0 $x1 [expr {$pad_high + $clearance}] [expr {$up_top + 0.4}] $vdd_low $vdd_high
}
foreach c $dn_columns {
    lassign $c x0 x1
    stack $x0 $x1 [expr {$dn_bottom - 0.4}] [expr {$pad_low - $clearance}] $vss_low $vss_high
}

# metal 2 and 3 over the outer ring rows, so the ring's contacts between the columns are fed on three
# layers and not on the ring's 0.95 um of metal 1 alone (11 mV to the farthest on VDD)
proc plate {x0 x1 y0 y1} {
    rect m2 $x0 $y0 $x1 $y1
    rect m3 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}
foreach c $up_columns {
    lassign $c x0 x1
    rect m2 [expr {$x0 + $stack_inset}] [expr {$up_top + 0.3}] [expr {$x1 - $stack_inset}] [expr {$up_top + 0.8}]
    rect m3 [expr {$x0 + $stack_inset}] [expr {$up_top + 0.3}] [expr {$x1 - $stack_inset}] [expr {$up_top + 0.8}]
}
foreach c $dn_columns {
    lassign $c x0 x1
    rect m2 [expr {$x0 + $stack_inset}] [expr {$dn_bottom - 0.8}] [expr {$x1 - $stack_inset}] [expr {$dn_bottom - 0.3}]
    rect m3 [expr {$x0 + $stack_inset}] [expr {$dn_bottom - 0.8}] [expr {$x1 - $stack_inset}] [expr {$dn_bottom - 0.3}]
}
plate [expr {$up_left + 0.06}] [expr {$up_right - 0.06}] [expr {$up_top + 0.7}] [expr {$up_top + 0.39 + $band}]
plate [expr {$dn_left + 0.06}] [expr {$dn_right - 0.06}] [expr {$dn_bottom - 0.39 - $band}] [expr {$dn_bottom - 0.7}]

# ports
rect m4 $left $pad_low $right $pad_high
rect m4 $left $vdd_low $right $vdd_high
rect m4 $left $vss_low $right $vss_high
box values [format %.3fum $left] [format %.3fum $pad_low] [format %.3fum $right] [format %.3fum $pad_high]
label PAD c metal4
port make 1
port class inout
port use signal
box values [format %.3fum $left] [format %.3fum $vdd_low] [format %.3fum $right] [format %.3fum $vdd_high]
label VDD c metal4
port make 2
port class inout
port use power
box values [format %.3fum $left] [format %.3fum $vss_low] [format %.3fum $right] [format %.3fum $vss_high]
label VSS c metal4
port make 3
port class inout
port use ground

# lower-left corner to the origin
# the cell is moved so that its LEF has ORIGIN 0 0, because KLayout places the GDS named by FOREIGN at the
# DEF placement point and leaves out the LEF's ORIGIN offset (34.11 and 41.39 um before the move)
box values [format %.3fum $left] [format %.3fum $floor] [format %.3fum $right] [format %.3fum $well_top]
select area
move to 0 0
select clear

select top cell
gds write papwell_paddiodes.gds

write_abstract papwell_paddiodes [expr {$right - $left}] [expr {$well_top - $floor}]
quit -noprompt
