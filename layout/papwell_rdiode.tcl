drc off
file delete -force papwell_rdiode.mag
load papwell_rdiode

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# resistance at 1.3 A, counted cut by cut and by squares: licon 585 ohm to p+ and 185 to n+, mcon 9.3,
# via1 4.5, via2 3.41, via3 3.41; li 12.8, metal 1 and 2 0.125, metal 3 and 4 0.047 ohm/sq.
# assumed spread: every cut of an array carries the same current (the bench has one substrate node); each
# column or stripe stack carries its share, half of it across the middle of the cell to the half under the
# other net's strap, drained evenly along its length; a rail meets each metal 4 strap along its outer edge.
# from the port strap to the farthest stripe's contacts:
#   VSS  strap 0.0208 + stacks 0.0148 = straps 0.0356; via3 0.0015 + via2 0.0007 + via1 0.0011
#        + mcon 0.0024 + licon 0.1498 = cuts 0.1554; in all 0.191 ohm
#   VDD  strap 0.0208 + stacks 0.0123 = straps 0.0332; via3 0.0015 + via2 0.0007 + via1 0.0005
#        + mcon 0.0010 + li landing 0.0013 + licon 0.0194 = cuts 0.0245; in all 0.0577 ohm
# 0.249 ohm, 0.32 V at 1.3 A on top of the junction and rs_int (1.98 V at ss_cold); benches/rdiode_forward.sp
# carries both nets at these figures.

set count 8
set width 2.65
set length 58.0
# n+ to n+ pitch: stripe, 0.34 to the tap, a 0.85 inner column with three licon, 0.34
set pitch 4.18
set first -15.955
set half [expr {$length / 2}]

# a stripe's centre, and the centre of column i (0 and count are the outer columns)
proc stripe_x {j} { return [expr {$::first + $::pitch * $j + $::width / 2}] }
proc column_x {i} {
    if {$i == 0} { return [expr {$::first - 0.425}] }
    if {$i == $::count} { return [expr {-$::first + 0.425}] }
    return [expr {$::first + $::pitch * $i - 0.765}]
}

# the stripes, each from the kit's generator with its guard ring left without contacts: the p+ columns
# drawn below are the ring's contacts. cathode cuts, the generator's: 7 x 170 licon to n+ a stripe, 9520 in
# all, 0.0194 ohm, 0.14 mA a cut; 7 x 161 mcon a stripe, 9016, 0.0010 ohm, 0.14 mA a cut. the two arrays
# fill the same plate at their own pitches (0.34 and 0.36 um), so each licon lies at most 0.18 um (0.10 on
# average) from an mcon; the li landing is counted as one square (12.8 ohm) a licon, 0.0013 ohm.
# the metal 1 plate, 2.59 um wide, is joined to metal 2 along its length: see the stacks below
for {set j 0} {$j < $count} {incr j} {
    set x [expr {$first + $pitch * $j - 0.425}]
    box values [format %.3fum $x] [format %.3fum [expr {-$half - 0.425}]] [format %.3fum $x] [format %.3fum [expr {-$half - 0.425}]]
    magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 stripe$j w $width l $length elc 0 erc 0 etc 0 ebc 0
}
select clear

# block outline: the p+ implant around the outer ring
set left [expr {[column_x 0] - 0.085 - 0.125}]
set right [expr {-$left}]
set bottom [expr {-$half - 0.51 - 0.125}]
set ceiling [expr {-$bottom}]

# p+ columns. each licon has an mcon straight above it: the cuts are drawn a row at a time, 0.36 um apart
# (the mcon pitch), the licon three across at 0.34 and the mcon three across at 0.36 over the same centre,
# at most 0.02 um apart, so li is only the landing between them.
# inner column: 3 x 162 licon and mcon, 1.20 ohm and 0.019 ohm a column, 0.33 mA a cut.
# outer column (the ring's side, 0.17 um of p+): 162 of each, 3.6 ohm and 0.057 ohm, 0.33 mA a cut, or
# 0.5 mA if each stripe side drew the same current.
# with the ring rows below, 3906 licon to p+ (585 / 3906 = 0.1498 ohm) and 3906 mcon (0.0024 ohm).
# metal 1 over a column, 1.15 um (0.44 on the outer), runs the full length under the via1 array below
set rows 162
set row0 [expr {-($rows - 1) * 0.36 / 2 - 0.085}]
for {set i 0} {$i <= $count} {incr i} {
    set x [column_x $i]
    if {$i == 0 || $i == $count} {
        set tap 0.17
        set cut 0.17
    } else {
        set tap 0.85
        set cut 0.89
    }
    rect psd [expr {$x - $tap / 2}] [expr {-$half - 0.51}] [expr {$x + $tap / 2}] [expr {$half + 0.51}]
    rect li [expr {$x - $cut / 2 - 0.02}] [expr {-$half - 0.51}] [expr {$x + $cut / 2 + 0.02}] [expr {$half + 0.51}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$row0 + 0.36 * $r}]
        rect psc [expr {$x - $tap / 2}] $y [expr {$x + $tap / 2}] [expr {$y + 0.17}]
        rect mcon [expr {$x - $cut / 2}] $y [expr {$x + $cut / 2}] [expr {$y + 0.17}]
    }
    if {$i == 0} {
        rect m1 [expr {$x - 0.205}] [expr {-$half - 0.54}] [expr {$x + 0.235}] [expr {$half + 0.54}]
    } elseif {$i == $count} {
        rect m1 [expr {$x - 0.235}] [expr {-$half - 0.54}] [expr {$x + 0.205}] [expr {$half + 0.54}]
    } else {
        rect m1 [expr {$x - 0.575}] [expr {-$half - 0.54}] [expr {$x + 0.575}] [expr {$half + 0.54}]
    }
}

# the ring's top and bottom rows, one licon each 0.36 um across the whole width, an mcon straight above each:
# 2 x 90 cuts, 6.5 ohm and 0.10 ohm a row. the metal 1 strip over a row, 0.23 um, feeds the 8 cuts between
# two columns from both sides: 1.4 mA at most, 6 mA per um, under 1 mV
set ring_left [expr {[column_x 0] - 0.085}]
set across [expr {int((2 * -$ring_left + 0.19) / 0.36 + 1e-6)}]
foreach y0 [list [expr {-$half - 0.51}] [expr {$half + 0.34}]] {
    rect li $ring_left $y0 [expr {-$ring_left}] [expr {$y0 + 0.17}]
    for {set n 1} {$n < $across - 1} {incr n} {
        set x [expr {$ring_left + 0.36 * $n}]
        rect psc $x $y0 [expr {$x + 0.17}] [expr {$y0 + 0.17}]
        rect mcon $x $y0 [expr {$x + 0.17}] [expr {$y0 + 0.17}]
    }
    rect m1 [expr {$ring_left - 0.03}] [expr {$y0 - 0.03}] [expr {-$ring_left + 0.03}] [expr {$y0 + 0.2}]
}

# metal 2 and 3 stacks along every column (VSS) and every stripe (VDD), full height, joined by via1 and via2
# along their whole length, so metal 1, 2 and 3 share each stack's current by their conductance.
# VSS inner stack over the far half (29.4 um): metal 3 1.79 um, 16.4 sq, 0.772 ohm; metal 2 1.95 um,
# 15.1 sq, 1.885 ohm; metal 1 1.15 um, 25.6 sq, 3.196 ohm; 0.467 ohm together. it takes 82 mA (half the
# column's 165 mA) at the middle of the cell and drains evenly: 19 mV, 0.0148 ohm on the net's 1.3 A;
# there metal 3 carries 28 mA per um, metal 2 and metal 1 10.5. the outer stacks (metal 3 0.765 um,
# metal 2 0.845, metal 1 0.44) take 34 mA over 1.107 ohm: 19 mV, 28 and 10 mA per um.
# VDD stack over the far half: metal 3 0.772 ohm, metal 2 1.885, the 2.59 um plate 11.4 sq, 1.419 ohm;
# 0.395 ohm together, 81 mA (a stripe's 162 mA halved): 16 mV, 0.0123 ohm; 23 mA per um on metal 3,
# 8.7 on metal 2 and metal 1.
# via1: 4232 on VSS (3 across a column, 1 on the outer), 0.0011 ohm, 0.31 mA a cut; 8688 on VDD
# (6 across a plate), 0.0005 ohm, 0.15 mA a cut.
# via2: 4704 on each net (4 across a stack, 2 on the outer), 0.0007 ohm, 0.28 mA a cut.
# via3: 2336 on each net, under its own strap only (4 x 73 A stack), 0.0015 ohm, 0.56 mA a cut
set top [expr {$ceiling - 0.035}]
for {set i 0} {$i <= $count} {incr i} {
    set x [column_x $i]
    if {$i == 0} {
        set m2 [list [expr {$left}] [expr {[stripe_x 0] - 1.115}]]
        set m3 [list [expr {$left}] [expr {[stripe_x 0] - 1.195}]]
        set v1 [list [expr {$x - 0.175}] [expr {$x + 0.205}]]
    } elseif {$i == $count} {
        set m2 [list [expr {[stripe_x [expr {$count - 1}]] + 1.115}] $right]
        set m3 [list [expr {[stripe_x [expr {$count - 1}]] + 1.195}] $right]
        set v1 [list [expr {$x - 0.205}] [expr {$x + 0.175}]]
    } else {
        set m2 [list [expr {$x - 0.975}] [expr {$x + 0.975}]]
        set m3 [list [expr {$x - 0.895}] [expr {$x + 0.895}]]
        set v1 [list [expr {$x - 0.545}] [expr {$x + 0.545}]]
    }
    rect m2 [lindex $m2 0] -$top [lindex $m2 1] $top
    rect m3 [lindex $m3 0] -$top [lindex $m3 1] $top
    rect via1 [lindex $v1 0] [expr {-$half - 0.45}] [lindex $v1 1] [expr {$half + 0.45}]
    rect via2 [expr {[lindex $m3 0] + 0.025}] [expr {-$top + 0.1}] [expr {[lindex $m3 1] - 0.025}] [expr {$top - 0.1}]
    rect via3 [lindex $m3 0] [expr {-$top + 0.1}] [lindex $m3 1] -0.205
}
for {set j 0} {$j < $count} {incr j} {
    set x [stripe_x $j]
    rect m2 [expr {$x - 0.975}] -$top [expr {$x + 0.975}] $top
    rect m3 [expr {$x - 0.895}] -$top [expr {$x + 0.895}] $top
    rect via1 [expr {$x - 0.945}] [expr {-$half + 0.06}] [expr {$x + 0.945}] [expr {$half - 0.06}]
    rect via2 [expr {$x - 0.87}] [expr {-$top + 0.1}] [expr {$x + 0.87}] [expr {$top - 0.1}]
    rect via3 [expr {$x - 0.895}] 0.205 [expr {$x + 0.895}] [expr {$top - 0.1}]
}

# the ports: metal 4 straps across the whole width, VDD over the upper half and VSS over the lower, each
# 33.18 x 29.4 um, so a rail landing on a strap feeds every stripe along its length. a strap is 0.89 sq
# across its height, 0.042 ohm; fed along its outer edge and drained evenly by the via3 under it, 0.0208 ohm
# to its inner edge, with 39 mA per um at the edge (fed from one end instead: 0.0265 ohm and 44 mA per um)
rect m4 $left 0.2 $right $top
rect m4 $left -$top $right -0.2
box values [format %.3fum $left] 0.200um [format %.3fum $right] [format %.3fum $top]
label VDD c metal4
port make 1
box values [format %.3fum $left] [format %.3fum -$top] [format %.3fum $right] -0.200um
label VSS c metal4
port make 2

select top cell
gds write papwell_rdiode.gds
quit -noprompt
