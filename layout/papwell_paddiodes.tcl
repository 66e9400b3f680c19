drc off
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

# contacts kept this far inside each stripe edge, and the width of the pad fingers on metal 2 and 3
set up_margin 0.3
set dn_margin 1.0
set up_finger 10.0
set dn_finger 6.0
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

# stripes from the kit's generators, flattened so that the contacts near each edge can be taken out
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

# tap columns: licons 0.34 apart across and 0.36 along, an mcon over each at 0.36 both ways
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
    return $count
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
    return [expr {$count * $rows}]
}

# D_UP's n-well with its n+ columns and ring on VDD
rect nwell [expr {$up_left - 0.18}] 0.065 [expr {$up_right + 0.18}] $well_top
set vdd_licon 0
foreach c $up_columns {
    lassign $c x0 x1
    set count [column nsd nsc $x0 $x1 0.245 [expr {$up_top + 0.34}] [expr {$up_bottom - 0.13}] [expr {$up_top + 0.13}] \
        $up_bottom [expr {$up_top + 0.4}] $up_inset]
    incr vdd_licon [expr {$count * (int(round(($x1 - $x0 + 0.17) / 0.34)) - 2 * $up_inset)}]
}
incr vdd_licon [ring nsd nsc $up_left $up_right [expr {$up_top + 0.34}] [expr {$up_top + 0.34 + $band}] 1]
set vdd_ring [ring nsd nsc $up_left $up_right 0.245 0.415 0]

# D_DN's p+ columns and ring on VSS
set vss_licon 0
foreach c $dn_columns {
    lassign $c x0 x1
    set count [column psd psc $x0 $x1 [expr {$dn_bottom - 0.34}] -0.235 [expr {$dn_bottom - 0.13}] [expr {$dn_top + 0.13}] \
        [expr {$dn_bottom - 0.4}] $dn_top $dn_inset]
    incr vss_licon [expr {$count * (int(round(($x1 - $x0 + 0.17) / 0.34)) - 2 * $dn_inset)}]
}
incr vss_licon [ring psd psc $dn_left $dn_right [expr {$dn_bottom - 0.34 - $band}] [expr {$dn_bottom - 0.34}] 1]
set vss_ring [ring psd psc $dn_left $dn_right -0.235 -0.065 0]
puts "licons: VDD $vdd_licon (+$vdd_ring ring), VSS $vss_licon (+$vss_ring ring)"

# metal 4 straps across the whole width: PAD over the double ring, VDD and VSS across the middle of their diode
set pad_low [expr {$dn_top - $pad_reach}]
set pad_high [expr {$up_bottom + $pad_reach}]
set vdd_centre [expr {($up_bottom + $up_top) / 2}]
set vdd_low [expr {$vdd_centre - $rail_band / 2}]
set vdd_high [expr {$vdd_centre + $rail_band / 2}]
set vss_centre [expr {($dn_bottom + $dn_top) / 2}]
set vss_low [expr {$vss_centre - $rail_band / 2}]
set vss_high [expr {$vss_centre + $rail_band / 2}]

# pad fingers: metal 2 along every stripe, metal 3 over it except under the rail strap, joined by a
# metal 3 plate over the double ring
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
    finger [expr {$centre - $up_finger / 2}] [expr {$centre + $up_finger / 2}] [expr {$up_bottom + 0.03}] [expr {$up_top - 0.03}] \
        [list $dn_top [expr {$vdd_low - $clearance}] [expr {$vdd_high + $clearance}] [expr {$up_top - 0.03}]]
    rect via3 [expr {$centre - $up_finger / 2 + 0.1}] [expr {$up_bottom + 0.1}] [expr {$centre + $up_finger / 2 - 0.1}] [expr {$pad_high - 0.1}]
}
foreach x $dn_stripes {
    set centre [expr {$x + $dn_width / 2}]
    finger [expr {$centre - $dn_finger / 2}] [expr {$centre + $dn_finger / 2}] [expr {$dn_bottom + 0.03}] [expr {$dn_top - 0.03}] \
        [list [expr {$dn_bottom + 0.03}] [expr {$vss_low - $clearance}] [expr {$vss_high + $clearance}] $up_bottom]
    rect via3 [expr {$centre - $dn_finger / 2 + 0.1}] [expr {$pad_low + 0.1}] [expr {$centre + $dn_finger / 2 - 0.1}] [expr {$dn_top - 0.1}]
}
set plate_left [expr {min([lindex $up_stripes 0], [lindex $dn_stripes 0]) + 0.5}]
set plate_right [expr {-$plate_left}]
rect m3 $plate_left $dn_top $plate_right $up_bottom
rect via3 [expr {$plate_left + 0.1}] [expr {$dn_top + 0.1}] [expr {$plate_right - 0.1}] [expr {$up_bottom - 0.1}]

# rail stacks on metal 2 and 3 along every column, from the outer ring to a clearance short of the
# pad strap, stepping up to metal 4 under their own strap only
proc stack {x0 x1 y0 y1 low high} {
    rect m2 $x0 $y0 $x1 $y1
    rect m3 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect via3 [expr {$x0 + 0.1}] [expr {$low + 0.1}] [expr {$x1 - 0.1}] [expr {$high - 0.1}]
}
foreach c $up_columns {
    lassign $c x0 x1
    stack [expr {$x0 + $stack_inset}] [expr {$x1 - $stack_inset}] [expr {$pad_high + $clearance}] [expr {$up_top + 0.19}] $vdd_low $vdd_high
}
foreach c $dn_columns {
    lassign $c x0 x1
    stack [expr {$x0 + $stack_inset}] [expr {$x1 - $stack_inset}] [expr {$dn_bottom - 0.19}] [expr {$pad_low - $clearance}] $vss_low $vss_high
}

rect m4 $left $pad_low $right $pad_high
rect m4 $left $vdd_low $right $vdd_high
rect m4 $left $vss_low $right $vss_high
box values [format %.3fum $left] [format %.3fum $pad_low] [format %.3fum $right] [format %.3fum $pad_high]
label PAD c metal4
port make 1
box values [format %.3fum $left] [format %.3fum $vdd_low] [format %.3fum $right] [format %.3fum $vdd_high]
label VDD c metal4
port make 2
box values [format %.3fum $left] [format %.3fum $vss_low] [format %.3fum $right] [format %.3fum $vss_high]
label VSS c metal4
port make 3

puts "outline: [format %.3f [expr {$right - $left}]] x [format %.3f [expr {$well_top - $floor}]] um"
select top cell
gds write papwell_paddiodes.gds
quit -noprompt
