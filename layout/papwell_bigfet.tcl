drc off
file delete -force papwell_bigfet.mag
load papwell_bigfet

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# stress path at 1.3 A, from the m4 straps to the farthest finger's licons. every finger takes
# 3.25 mA, so a drain stripe or an inner source stripe carries 6.5 mA, and a row's 163 mA on each
# net splits between its two bands by their via1 counts. the current is taken as entering each band
# evenly over the width of its strap, then running sideways to the half row beyond. the ring and
# the tap column carry body current only and are not counted
#                   VDD     VSS
#   via3           0.80    0.69 mV
#   m3 and m2      4.32    4.14
#   via2           0.35    0.35
#   via1           1.01    1.01
#   m1 stripe      1.71    1.71
#   mcon           1.10    1.10
#   licon         21.86   21.86
#   sum           31.2    30.9 mV, 0.024 ohm on each net (metal 0.005, cuts 0.019)

# eight rows, each a 26-finger and a 24-finger instance of 20 um fingers with a p+ tap column
# between them. both instances end in sources, so the tap only ever faces VSS diffusion
set rows 8
set pitch 22.3
set step 0.48
set top [expr {($rows - 1) * $pitch}]
set halves {{left 26 -13.37} {right 24 0.6}}

for {set row 0} {$row < $rows} {incr row} {
    foreach half $halves {
        lassign $half side fingers x
        box values [format %.3fum $x] [format %.3fum [expr {$row * $pitch - 10.44}]] \
            [format %.3fum $x] [format %.3fum [expr {$row * $pitch - 10.44}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 fet_${side}_$row w 20 l 0.15 nf $fingers \
            guard 0 topc 1 botc 1
        select cell fet_${side}_$row
        flatten -doinplace
        select clear
    }
}

# outline of the array
set array_left -13.37
set array_right 12.41
set ring_left [expr {$array_left - 2.155}]
set ring_right [expr {$array_right + 1.055}]
set ring_bottom -13.0
set ring_top [expr {$top + 11.8}]
set bottom -14.0

# m2 bands per row: source, drain, source, drain from the bottom
set bands {{-10.95 -5.775 vss} {-5.375 -0.2 vdd} {0.2 5.375 vss} {5.775 10.95 vdd}}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]

    foreach half $halves {
        lassign $half side fingers x0

        # second row of gate contacts, so every finger is contacted at both ends.
        # at this length the generator contacts odd fingers at the top and even ones at the bottom
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set x [expr {$x0 + 0.385 + $step * $finger}]
            set side_y [expr {$finger % 2 == 1 ? -1 : 1}]
            set stem0 [expr {$y + $side_y * 10.05}]
            set stem1 [expr {$y + $side_y * 10.70}]
            set pad0 [expr {$y + $side_y * 10.67}]
            set pad1 [expr {$y + $side_y * 11.00}]
            set cut0 [expr {$y + $side_y * 10.75}]
            set cut1 [expr {$y + $side_y * 10.92}]
            rect poly [expr {$x - 0.075}] [expr {min($stem0, $stem1)}] [expr {$x + 0.075}] [expr {max($stem0, $stem1)}]
            rect poly [expr {$x - 0.165}] [expr {min($pad0, $pad1)}] [expr {$x + 0.165}] [expr {max($pad0, $pad1)}]
            rect li [expr {$x - 0.165}] [expr {min($cut0, $cut1)}] [expr {$x + 0.165}] [expr {max($cut0, $cut1)}]
            rect pc [expr {$x - 0.085}] [expr {min($cut0, $cut1)}] [expr {$x + 0.085}] [expr {max($cut0, $cut1)}]
            rect mcon [expr {$x - 0.085}] [expr {min($cut0, $cut1)}] [expr {$x + 0.085}] [expr {max($cut0, $cut1)}]
        }

        # source and drain stripes redrawn with every licon under its own mcon, so the li carries
        # no current sideways. the generator's cuts sit on two different grids (0.34 and 0.36 um).
        # a stripe carries 6.5 mA (two fingers): 55 licons are 3.36 ohm, 21.9 mV, and 55 mcons
        # 0.17 ohm, 1.1 mV, at 0.12 mA a cut. the 0.26 um m1 stripe is fed from via1 under its two
        # bands and reaches 4.7 um beyond them at most: 2.3 ohm, 1.7 mV to its far end, 5.8 mA/um
        for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
            set x [expr {$x0 + 0.145 + $step * $stripe}]
            box values [format %.3fum [expr {$x - 0.085}]] [format %.3fum [expr {$y - 9.95}]] \
                [format %.3fum [expr {$x + 0.085}]] [format %.3fum [expr {$y + 9.95}]]
            erase ndc
            erase mcon
            paint ndiff
            paint li
            rect m1 [expr {$x - 0.13}] [expr {$y - 10.0}] [expr {$x + 0.13}] [expr {$y + 10.0}]
            for {set cut 0} {$cut < 55} {incr cut} {
                set low [expr {$y - 9.805 + 0.36 * $cut}]
                rect ndc [expr {$x - 0.085}] $low [expr {$x + 0.085}] [expr {$low + 0.17}]
                rect mcon [expr {$x - 0.085}] $low [expr {$x + 0.085}] [expr {$low + 0.17}]
            }

            # via1 under both bands of the stripe's net, 16 and 13 cuts: 0.16 ohm, 1.0 mV at 0.22 mA a cut
            set net [expr {$stripe % 2 == 0 ? "vss" : "vdd"}]
            foreach band $bands {
                lassign $band y0 y1 owner
                if {$owner ne $net} continue
                set low [expr {$y + max($y0 + 0.05, -9.95)}]
                set high [expr {$y + min($y1 - 0.05, 9.95)}]
                rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
            }
        }
    }

    # tap column between the halves
    rect m1 -0.15 [expr {$y - 10.0}] 0.15 [expr {$y + 10.0}]
    rect mcon -0.085 [expr {$y - 9.9}] 0.085 [expr {$y + 9.9}]

    # m2 and m3 bands, 5.175 um tall over the whole row, joined along their length by 876 via2
    # cuts (3.9 mohm, 0.35 mV, 0.10 mA a cut). m3 and m2 together are 6.6 mohm per um. a band
    # carries 90 mA at most, 17 mA/um even in m2 alone, and the 47 mA (VDD) or 43 mA (VSS) of
    # the half row away from its strap crosses to it at 9 mA/um: 4.3 and 4.1 mV to the far end
    foreach band $bands {
        lassign $band y0 y1 owner
        rect m2 [expr {$ring_left - 0.15}] [expr {$y + $y0}] [expr {$ring_right + 0.15}] [expr {$y + $y1}]
        rect m3 [expr {$ring_left - 0.15}] [expr {$y + $y0}] [expr {$ring_right + 0.15}] [expr {$y + $y1}]
        rect via2 [expr {$ring_left - 0.05}] [expr {$y + $y0 + 0.1}] [expr {$ring_right + 0.05}] [expr {$y + $y1 - 0.1}]

        # via3 under the strap of the band's own net, 444 cuts on VSS and 384 on VDD:
        # 7.7 and 8.9 mohm, 0.7 and 0.8 mV at 0.20 and 0.23 mA a cut
        if {$owner eq "vdd"} {
            rect via3 0.6 [expr {$y + $y0 + 0.1}] [expr {$ring_right + 0.05}] [expr {$y + $y1 - 0.1}]
            continue
        }
        rect via3 [expr {$ring_left - 0.05}] [expr {$y + $y0 + 0.1}] -0.6 [expr {$y + $y1 - 0.1}]

        # the tap column and both sides of the ring hang on the source bands
        set low [expr {$y + max($y0 + 0.05, -9.95)}]
        set high [expr {$y + min($y1 - 0.05, 9.95)}]
        rect via1 -0.13 $low 0.13 $high
        rect via1 [expr {$ring_left - 0.13}] [expr {$y + $y0 + 0.1}] [expr {$ring_left + 0.13}] [expr {$y + $y1 - 0.1}]
        rect via1 [expr {$ring_right - 0.13}] [expr {$y + $y0 + 0.1}] [expr {$ring_right + 0.13}] [expr {$y + $y1 - 0.1}]
    }
}

# gate bars across both contact rows, joined to the gate spine on the left
set spine_left [expr {$array_left - 1.355}]
set spine_right [expr {$array_left - 0.355}]
set bar_right [expr {$array_right - 0.195}]
rect m1 $spine_left -11.0 $bar_right -10.16
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $pitch}]
    rect m1 $spine_left [expr {$y + 10.16}] $bar_right [expr {$y + $pitch - 10.16}]
}
rect m1 $spine_left [expr {$top + 10.16}] $bar_right [expr {$top + 11.0}]
rect m1 $spine_left -12.15 $spine_right [expr {$top + 11.0}]

# gate pin on m3 below the array, clear of the m4 straps
rect via1 [expr {$spine_left + 0.05}] -12.1 [expr {$spine_right - 0.05}] -11.5
rect m2 [expr {$spine_left - 0.05}] $bottom [expr {$spine_right + 0.05}] -11.45
rect m3 [expr {$spine_left - 0.05}] $bottom [expr {$spine_right + 0.05}] [expr {$bottom + 1.1}]
rect via2 [expr {$spine_left + 0.05}] [expr {$bottom + 0.1}] [expr {$spine_right - 0.05}] [expr {$bottom + 1.0}]

# p+ guard ring on VSS around the array, and the tap column that joins it top to bottom.
# every finger lies within 7.7 um of a tap, centre to centre, over its whole length
foreach {x0 y0 x1 y1} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top \
        0 $ring_bottom 0 $ring_top] {
    rect psd [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    rect li [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    if {$x0 == 0} {
        rect psc -0.085 [expr {$y0 + 0.3}] 0.085 [expr {$y1 - 0.3}]
        continue
    }
    rect m1 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
    if {$y0 == $y1} {
        rect psc [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
        rect mcon [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
    } else {
        rect psc [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
    }
}

# m4 port straps over the whole column, VSS on the left (15.2 um) and VDD on the right (13.1 um).
# the rail lands on them along their length, so they count 0 ohm. fed from one end instead, they
# would still carry only 86 and 99 mA/um
set strap_bottom -11.2
set strap_top [expr {$top + 11.2}]
rect m4 [expr {$ring_left - 0.15}] $strap_bottom -0.5 $strap_top
rect m4 0.5 $strap_bottom [expr {$ring_right + 0.15}] $strap_top

# ports
box values 0.5um [format %.3fum $strap_bottom] [format %.3fum [expr {$ring_right + 0.15}]] [format %.3fum $strap_top]
label VDD c metal4
port make 1
box values [format %.3fum [expr {$spine_left - 0.05}]] [format %.3fum $bottom] \
    [format %.3fum [expr {$spine_right + 0.05}]] [format %.3fum [expr {$bottom + 1.1}]]
label GATE c metal3
port make 2
box values [format %.3fum [expr {$ring_left - 0.15}]] [format %.3fum $strap_bottom] -0.5um [format %.3fum $strap_top]
label VSS c metal4
port make 3

select top cell
gds write papwell_bigfet.gds
quit -noprompt
