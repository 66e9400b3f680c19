drc off
file delete -force papwell_bigfet.mag
load papwell_bigfet

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# eight instances of 50 fingers, stacked, each centred on x = 0
set count 8
set pitch 22.3
set fingers 50
set step 0.48
set top [expr {($count - 1) * $pitch}]

for {set index 0} {$index < $count} {incr index} {
    set corner [format %.3fum [expr {$index * $pitch - 10.44}]]
    box values -12.145um $corner -12.145um $corner
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 fet$index w 20 l 0.15 nf $fingers \
        guard 0 topc 1 botc 1
}

# block outline
set left -25.85
set right 25.7
set bottom -14.0
set ceiling [expr {$top + 12.5}]

# m2 bands per instance: source, drain, source, drain from the bottom
set bands {{-10.95 -5.775 vss} {-5.375 -0.2 vdd} {0.2 5.375 vss} {5.775 10.95 vdd}}

for {set index 0} {$index < $count} {incr index} {
    set y [expr {$index * $pitch}]

    # second row of gate contacts, so every finger is contacted at both ends.
    # at this length the generator contacts odd fingers at the top and even ones at the bottom
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {-11.76 + $step * $finger}]
        foreach side {1 -1} {
            if {($side == 1) == ($finger % 2 == 1)} continue
            set stem0 [expr {$y + $side * 10.05}]
            set stem1 [expr {$y + $side * 10.70}]
            set pad0 [expr {$y + $side * 10.67}]
            set pad1 [expr {$y + $side * 11.00}]
            set cut0 [expr {$y + $side * 10.75}]
            set cut1 [expr {$y + $side * 10.92}]
            rect poly [expr {$x - 0.075}] [expr {min($stem0, $stem1)}] [expr {$x + 0.075}] [expr {max($stem0, $stem1)}]
            rect poly [expr {$x - 0.165}] [expr {min($pad0, $pad1)}] [expr {$x + 0.165}] [expr {max($pad0, $pad1)}]
            rect li [expr {$x - 0.165}] [expr {min($cut0, $cut1)}] [expr {$x + 0.165}] [expr {max($cut0, $cut1)}]
            rect pc [expr {$x - 0.085}] [expr {min($cut0, $cut1)}] [expr {$x + 0.085}] [expr {max($cut0, $cut1)}]
            rect mcon [expr {$x - 0.085}] [expr {min($cut0, $cut1)}] [expr {$x + 0.085}] [expr {max($cut0, $cut1)}]
        }
    }

    # source and drain stripes widened to take via1
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {-12.0 + $step * $stripe}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 10.0}] [expr {$x + 0.13}] [expr {$y + 10.0}]
        set net [expr {$stripe % 2 == 0 ? "vss" : "vdd"}]
        foreach band $bands {
            lassign $band y0 y1 owner
            if {$owner ne $net} continue
            set low [expr {$y + max($y0 + 0.05, -9.95)}]
            set high [expr {$y + min($y1 - 0.05, 9.95)}]
            rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
        }
    }

    # source straps run left to the VSS trunk, drain straps right to the VDD trunk.
    # per instance and net, 2 x 5.175 um of m2 at 0.125 ohm/sq over 24.5 um is 0.30 ohm from
    # the trunk edge to the farthest stripe, and every stripe takes 29 via1 cuts (0.16 ohm at
    # 4.5 ohm a cut). the eight instances in parallel give 0.037 ohm of strap and 0.001 ohm
    # of via1 for the whole current
    foreach band $bands {
        lassign $band y0 y1 owner
        if {$owner eq "vss"} {
            rect m2 $left [expr {$y + $y0}] 12.25 [expr {$y + $y1}]
            rect via1 [expr {$left + 0.1}] [expr {$y + $y0 + 0.1}] -13.95 [expr {$y + $y1 - 0.1}]
        } else {
            rect m2 -11.8 [expr {$y + $y0}] $right [expr {$y + $y1}]
            rect via1 13.8 [expr {$y + $y0 + 0.1}] [expr {$right - 0.1}] [expr {$y + $y1 - 0.1}]
        }
    }
}

# gate bars across both contact rows, joined to the gate spine on the left
rect m1 -13.5 -11.0 11.95 -10.16
for {set index 0} {$index < $count - 1} {incr index} {
    set y [expr {$index * $pitch}]
    rect m1 -13.5 [expr {$y + 10.16}] 11.95 [expr {$y + $pitch - 10.16}]
}
rect m1 -13.5 [expr {$top + 10.16}] 11.95 [expr {$top + 11.0}]
rect m1 -13.5 -12.15 -12.5 [expr {$top + 11.0}]

# gate pin, taken down on m2 over the guard ring, away from the drain trunk
rect via1 -13.45 -12.1 -12.55 -11.5
rect m2 -13.55 $bottom -12.45 -11.45

# p+ guard ring on VSS around the array
set ring_left -14.3
set ring_right 13.2
set ring_bottom -13.0
set ring_top [expr {$top + 11.8}]
foreach {x0 y0 x1 y1} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    rect psd [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    rect li [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    rect m1 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
    if {$y0 == $y1} {
        rect psc [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
        rect mcon [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
    } else {
        rect psc [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
    }
}

# trunks of m1 (12 um) and m2 (13 um) in parallel, 0.005 ohm per um, stitched with via1 at every strap.
# fed at mid-height alone, the 89 um (0.44 ohm) out to the end instances would drop 0.14 V at 1.3 A,
# so the level above joins each trunk along its length
rect m1 $left $bottom -13.85 $ceiling
rect m2 $left -11.1 -12.5 $ceiling
rect m2 $left $bottom -13.85 -11.1
rect m1 13.7 $bottom $right $ceiling
rect m2 12.6 $bottom $right $ceiling

# ports
box values [format %.3fum 12.6] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $ceiling]
label VDD c metal2
port make 1
box values [format %.3fum -13.55] [format %.3fum $bottom] [format %.3fum -12.45] [format %.3fum [expr {$bottom + 1.0}]]
label GATE c metal2
port make 2
box values [format %.3fum $left] [format %.3fum -11.1] [format %.3fum -12.5] [format %.3fum $ceiling]
label VSS c metal2
port make 3

select top cell
gds write papwell_bigfet.gds
quit -noprompt
