drc off
file delete -force papwell_rdiode.mag
load papwell_rdiode

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# eight n+ stripes of 2 x 60 um that share their p+ rings, centred on the origin.
# with nx above 1 the generator's fixed bounding box covers one stripe only, so the array is placed by its drawn extent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 stripes w 2 l 60 nx 8 doverlap 1
select cell stripes
set b [box values]
move to [expr {-([lindex $b 2] - [lindex $b 0]) / 2}]i [expr {-([lindex $b 3] - [lindex $b 1]) / 2}]i
select clear

# the generator's rings have contacts 0.17 um wide at x = -11.4 + 2.85 j and y = +-30.425,
# and every stripe has its cathode plate on metal 1 at x = -9.975 + 2.85 k
set count 8
set pitch 2.85
set column0 -11.4
set stripe0 -9.975
set plate 0.97
set ring_x 11.485
set ring_y 30.51

# block outline
set left -14.5
set right 14.8
set bottom -31.08
set ceiling 31.08

# outer p+ ring on VSS. its contacts keep 0.26 um from the generator's, so the cuts of the two cells never crowd
foreach {x0 y0 x1 y1} [list \
        [expr {-$ring_x - 0.55}] [expr {-$ring_y - 0.55}] [expr {-$ring_x + 0.07}] [expr {$ring_y + 0.55}] \
        [expr {$ring_x - 0.07}] [expr {-$ring_y - 0.55}] [expr {$ring_x + 0.55}] [expr {$ring_y + 0.55}] \
        [expr {-$ring_x - 0.55}] [expr {-$ring_y - 0.55}] [expr {$ring_x + 0.55}] [expr {-$ring_y + 0.07}] \
        [expr {-$ring_x - 0.55}] [expr {$ring_y - 0.07}] [expr {$ring_x + 0.55}] [expr {$ring_y + 0.55}]] {
    rect psd $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
}
foreach {x0 y0 x1 y1} [list \
        [expr {-$ring_x - 0.43}] [expr {-$ring_y - 0.43}] [expr {-$ring_x - 0.26}] [expr {$ring_y + 0.43}] \
        [expr {$ring_x + 0.26}] [expr {-$ring_y - 0.43}] [expr {$ring_x + 0.43}] [expr {$ring_y + 0.43}] \
        [expr {-$ring_x - 0.43}] [expr {-$ring_y - 0.43}] [expr {$ring_x + 0.43}] [expr {-$ring_y - 0.26}] \
        [expr {-$ring_x - 0.43}] [expr {$ring_y + 0.26}] [expr {$ring_x + 0.43}] [expr {$ring_y + 0.43}]] {
    rect psc $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
}

# metal 1 over every ring column between the stripes
for {set column 0} {$column <= $count} {incr column} {
    set x [expr {$column0 + $pitch * $column}]
    rect mcon [expr {$x - 0.085}] -30.03 [expr {$x + 0.085}] 30.03
    rect m1 [expr {$x - 0.16}] -30.6 [expr {$x + 0.16}] 30.6
}

# twelve m2 bands across the stripes, VSS and VDD in turn from the bottom, each 4.78 um tall.
# VSS bands run left to the VSS trunk and take via1 on the ring columns, VDD bands run right
# to the VDD trunk and take via1 on the cathode plates. a band is 0.60 ohm over the 23 um from
# its trunk to the farthest stripe (0.125 ohm/sq), so six in parallel give 0.10 ohm, or 0.05 ohm
# with the current spread evenly over the stripes. the cuts add about 0.02 ohm on VSS (about
# 2000 licon and mcon on the rings, 750 via1) and 0.005 ohm on VDD, so the straps come to
# 0.07 ohm on VSS and 0.055 ohm on VDD, 0.16 V in all at 1.3 A
set bands 12
set band_pitch [expr {($ceiling - $bottom) / $bands}]
for {set band 0} {$band < $bands} {incr band} {
    set y0 [expr {$bottom + $band * $band_pitch + ($band > 0 ? 0.2 : 0)}]
    set y1 [expr {$bottom + ($band + 1) * $band_pitch - ($band < $bands - 1 ? 0.2 : 0)}]
    set low [expr {max($y0 + 0.1, -30.5)}]
    set high [expr {min($y1 - 0.1, 30.5)}]
    if {$band % 2 == 0} {
        rect m2 $left $y0 11.7 $y1
        for {set column 0} {$column <= $count} {incr column} {
            set x [expr {$column0 + $pitch * $column}]
            rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
        }
    } else {
        rect m2 -11.0 $y0 $right $y1
        for {set stripe 0} {$stripe < $count} {incr stripe} {
            set x [expr {$stripe0 + $pitch * $stripe}]
            rect via1 [expr {$x - $plate + 0.1}] [expr {max($low, -29.9)}] [expr {$x + $plate - 0.1}] [expr {min($high, 29.9)}]
        }
    }
}

# trunks of m1 and m2 in parallel, about 0.02 ohm per um. fed at mid-height alone, the 31 um
# (0.6 ohm) out to the end bands would drop 0.2 V at 1.3 A, so the level above joins each trunk along its length
rect m1 $left $bottom -11.24 $ceiling
rect m2 $left $bottom -11.4 $ceiling
rect via1 [expr {$left + 0.1}] [expr {$bottom + 0.1}] -11.6 [expr {$ceiling - 0.1}]
rect m1 12.32 $bottom $right $ceiling
rect m2 12.0 $bottom $right $ceiling
rect via1 12.42 [expr {$bottom + 0.1}] [expr {$right - 0.1}] [expr {$ceiling - 0.1}]

# ports
box values [format %.3fum 12.0] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $ceiling]
label VDD c metal2
port make 1
box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum -11.4] [format %.3fum $ceiling]
label VSS c metal2
port make 2

select top cell
gds write papwell_rdiode.gds
quit -noprompt
