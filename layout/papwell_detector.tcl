drc off
load papwell_detector -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# tap strip with one band of contacts, li over it and metal 1 unless told otherwise
proc strip {tap contact x1 y1 x2 y2 {metal 1}} {
    rect $tap $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 $y1 $x2 $y2
    if {$metal} {
        rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        rect m1 $x1 $y1 $x2 $y2
    }
}

proc ring {tap contact x1 y1 x2 y2 width {metal 1}} {
    strip $tap $contact $x1 $y1 $x2 [expr {$y1 + $width}] $metal
    strip $tap $contact $x1 [expr {$y2 - $width}] $x2 $y2 $metal
    strip $tap $contact $x1 $y1 [expr {$x1 + $width}] $y2 $metal
    strip $tap $contact [expr {$x2 - $width}] $y1 $x2 $y2 $metal
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

# li to metal 2
proc stack_at {x y} {
    mcon_at $x $y
    via1_at $x $y
}

# the generators draw about the cell's origin, so each device is placed by its centre
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    set halfwidth [expr {([lindex $b 2] - [lindex $b 0]) / 2}]
    set halfheight [expr {([lindex $b 3] - [lindex $b 1]) / 2}]
    move to [expr {[magic::u2i $x] - $halfwidth}]i [expr {[magic::u2i $y] - $halfheight}]i
    select clear
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# outline and ground ring
set width 55.3
set height 77.11
set tap 0.41

# D_P in its isolated p-well, whose deep n-well and n-well ring are on DRIVE
set dp_x 15.55
set dp_y 13.05
set well_x1 0.71
set well_y1 0.71
set well_x2 30.39
set well_y2 25.39
set band 1.43

# D_C is held by the right edge of its guard ring, 4.5 um of n-well spacing above the deep n-well
set dc_w 32
set dc_l 45
set dc_x [expr {43.11 - $dc_w / 2.0 - 1.2}]
set dc_y 52.7

# M_P in its n-well on VDD
set mp_x 37.055
set mp_y 15.0

# B_P, ten strips of five gates in one n-well on VDD, gates on VSS
set bp_x 45.3
set bp_y 25.0
set bp_strips 10
set bp_gates 5
set bp_w 0.42
set bp_l 7.9
set bp_pitch [expr {$bp_w + 0.27}]
set bp_end 0.3
set bp_length [expr {$bp_gates * $bp_l + ($bp_gates - 1) * 0.21 + 2 * $bp_end}]
set bp_top [expr {$bp_y + $bp_length}]
set bp_right [expr {$bp_x + ($bp_strips - 1) * $bp_pitch + $bp_w}]

# resistors, all on the substrate
set rt_x0 42.5
set rt_leg 14.6

# both ends of a four-leg snake sit at its foot, so the straps hold whatever the leg length
set rt_head 6.56
set rt_y [expr {$rt_head + $rt_leg / 2 + 0.3}]
set pitch 3.32
set rg_x 32.5
set rg_y 6.59

ring psd psc 0 0 $width $height $tap

# devices
place dp sky130_fd_pr__diode_pw2nd_05v5 $dp_x $dp_y w 25 l 20
place dc sky130_fd_pr__diode_pd2nw_05v5 $dc_x $dc_y w $dc_w l $dc_l
place mp sky130_fd_pr__pfet_01v8 $mp_x $mp_y w 10 l 0.25 nf 6
place rg sky130_fd_pr__res_xhigh_po_0p35 $rg_x $rg_y l 7 guard 0

# every segment is folded in four legs, and the three bends add 1.59 um to Magic's length
for {set i 0} {$i < 4} {incr i} {
    place rt$i sky130_fd_pr__res_xhigh_po_0p35 [expr {$rt_x0 + $i * $pitch}] $rt_y l $rt_leg nx 4 snake 1 guard 0
}

# isolated p-well
rect dnwell [expr {$well_x1 + 0.4}] [expr {$well_y1 + 0.4}] [expr {$well_x2 - 0.4}] [expr {$well_y2 - 0.4}]
rect nwell $well_x1 $well_y1 $well_x2 [expr {$well_y1 + $band}]
rect nwell $well_x1 [expr {$well_y2 - $band}] $well_x2 $well_y2
rect nwell $well_x1 $well_y1 [expr {$well_x1 + $band}] $well_y2
rect nwell [expr {$well_x2 - $band}] $well_y1 $well_x2 $well_y2
ring nsd nsc [expr {$well_x1 + 0.51}] [expr {$well_y1 + 0.51}] [expr {$well_x2 - 0.51}] [expr {$well_y2 - 0.51}] $tap
rect li [expr {$dp_x + 12.84}] 16.5 [expr {$well_x2 - 0.51}] 19.5

# metal 1 over the deep n-well's ring, between D_P's cathode plate and the well edge.
# with VSS 2.7 V above VDD (the reverse diode's allocation) D_N carries up to 100 mA into DRIVE
# (ff_hot). the ring's 302 n+ licons are 0.61 ohm at 0.33 mA a cut, its 284 mcons 0.03 ohm, and
# each side is 1.5 to 2.9 um of metal 1, at most 33 mA/um even with half the current in the narrowest
rect m1 [expr {$well_x1 + 0.51}] [expr {$well_y1 + 0.51}] 2.75 [expr {$well_y2 - 0.51}]
rect m1 [expr {$well_x1 + 0.51}] 0.6 [expr {$well_x2 - 0.51}] 2.78
rect m1 [expr {$well_x1 + 0.51}] 23.32 [expr {$well_x2 - 0.51}] 25.6
rect m1 28.35 [expr {$well_y1 + 0.51}] 31.2 [expr {$well_y2 - 0.51}]

# series straps at the segment heads
for {set i 0} {$i < 3} {incr i} {
    set x [expr {$rt_x0 + $i * $pitch}]
    rect li [expr {$x + 1.07}] [expr {$rt_head - 0.8}] [expr {$x + 2.25}] [expr {$rt_head + 0.6}]
}

# the generators contact every finger, so the stack's strips and gates are painted. strip 0 starts
# at DRIVE, the strips are joined at alternate ends, and strip 9 ends on VDD beside the n-well tap
for {set i 0} {$i < $bp_strips} {incr i} {
    set x [expr {$bp_x + $i * $bp_pitch}]
    rect pdiff $x $bp_y [expr {$x + $bp_w}] $bp_top
    foreach y [list [expr {$bp_y + 0.145}] [expr {$bp_top - 0.145}]] {
        rect pdc [expr {$x + 0.125}] [expr {$y - 0.085}] [expr {$x + 0.295}] [expr {$y + 0.085}]
        rect li [expr {$x + 0.045}] [expr {$y - 0.165}] [expr {$x + 0.375}] [expr {$y + 0.165}]
    }
}
for {set i 0} {$i < $bp_strips - 1} {incr i} {
    set x [expr {$bp_x + $i * $bp_pitch}]
    set y [expr {$i % 2 ? $bp_y + 0.145 : $bp_top - 0.145}]
    rect li [expr {$x + 0.045}] [expr {$y - 0.165}] [expr {$x + $bp_pitch + 0.375}] [expr {$y + 0.165}]
}
for {set j 0} {$j < $bp_gates} {incr j} {
    set y [expr {$bp_y + $bp_end + $j * ($bp_l + 0.21)}]
    rect poly [expr {$bp_x - 0.6}] $y [expr {$bp_right + 0.13}] [expr {$y + $bp_l}]
}
rect poly [expr {$bp_x - 0.6}] [expr {$bp_y + $bp_end}] [expr {$bp_x - 0.13}] [expr {$bp_top + 0.6}]
set bp_gate_y [expr {$bp_top + 0.35}]
rect poly [expr {$bp_x - 0.7}] [expr {$bp_gate_y - 0.25}] [expr {$bp_x - 0.03}] [expr {$bp_gate_y + 0.25}]
rect pc [expr {$bp_x - 0.45}] [expr {$bp_gate_y - 0.085}] [expr {$bp_x - 0.28}] [expr {$bp_gate_y + 0.085}]
rect li [expr {$bp_x - 0.53}] [expr {$bp_gate_y - 0.165}] [expr {$bp_x - 0.2}] [expr {$bp_gate_y + 0.165}]
mcon_at [expr {$bp_x - 0.365}] $bp_gate_y
rect m1 [expr {$bp_x - 0.615}] $bp_gate_y [expr {$bp_x - 0.115}] $height

# body tap on VDD
set tap_x [expr {$bp_right + 0.3}]
strip nsd nsc $tap_x $bp_y [expr {$tap_x + $tap}] $bp_top 0
rect li [expr {$bp_right - $bp_w + 0.045}] $bp_y $tap_x [expr {$bp_y + 0.31}]
rect nwell [expr {$bp_x - 0.8}] [expr {$bp_y - 0.3}] [expr {$tap_x + $tap + 0.3}] [expr {$bp_top + 0.3}]

# GATE from the cathode plate of D_P to R_G and out on the west side
rect m2 0 10.6 [expr {$rg_x + 0.4}] 11.6
foreach x {5 9 13 17 21 25} {
    via1_at $x 11.1
}
via1_at $rg_x 11.1
rect li [expr {$rg_x - 0.175}] 0.2 [expr {$rg_x + 0.175}] 1.5

# VDD from the sources of M_P, R_T and B_P, out on the east side
rect m2 [expr {$mp_x - 1.8}] 11.75 $width 12.25
foreach offset {-1.62 -0.54 0.54 1.62} {
    via1_at [expr {$mp_x + $offset}] 12.0
}
set rt_vdd [expr {$rt_x0 + 3 * $pitch + 1.245}]
stack_at $rt_vdd $rt_head
rect m2 [expr {$rt_vdd - 0.25}] [expr {$rt_head - 0.2}] [expr {$rt_vdd + 0.25}] 12.25
set bp_vdd [expr {$bp_right - $bp_w / 2}]
stack_at $bp_vdd [expr {$bp_y + 0.145}]
rect m2 [expr {$bp_vdd - 0.25}] 11.75 [expr {$bp_vdd + 0.25}] [expr {$bp_y + 0.4}]

# body of M_P to its outer sources
rect li [expr {$mp_x - 1.705}] [expr {$mp_y + 4.9}] [expr {$mp_x - 1.535}] [expr {$mp_y + 5.8}]
rect li [expr {$mp_x + 1.535}] [expr {$mp_y - 5.8}] [expr {$mp_x + 1.705}] [expr {$mp_y - 4.9}]

# DRIVE from the drains of M_P to the wells of D_P and the end of B_P.
# the plate takes D_N's 100 mA at 15 mA/um. via1 is 152 cuts on the ring (0.03 ohm, 0.7 mA a
# cut) and 57 on the three drain stripes (0.08 ohm, 1.8 mA a cut), and the drain stripes' 87 p+
# licons are 6.7 ohm at 1.2 mA a cut
rect m2 28.3 13.0 44.13 19.6
rect via1 28.5 13.15 31.05 19.45
foreach offset {-1.08 0 1.08} {
    set x [expr {$mp_x + $offset}]
    rect via1 [expr {$x - 0.13}] 13.2 [expr {$x + 0.13}] 19.4
}
set bp_drive [expr {$bp_x + $bp_w / 2}]
stack_at $bp_drive [expr {$bp_y + 0.145}]
rect m2 44.0 17.75 [expr {$bp_drive + 0.25}] 19.6
rect m2 [expr {$bp_drive - 0.25}] 17.75 [expr {$bp_drive + 0.25}] [expr {$bp_y + 0.4}]

# TIMER from the gates of M_P to the end of R_T and the n-well ring of D_C
set timer_x 40.7
set ring_y [expr {$dc_y - $dc_l / 2.0 - 0.425}]
rect m1 [expr {$mp_x - 0.955}] [expr {$mp_y + 5.205}] [expr {$timer_x + 0.2}] [expr {$mp_y + 5.435}]
rect m1 [expr {$mp_x - 1.495}] [expr {$mp_y - 5.435}] [expr {$timer_x + 0.2}] [expr {$mp_y - 5.205}]
set rt_timer [expr {$rt_x0 - 1.245}]
mcon_at $rt_timer $rt_head
rect m1 [expr {$timer_x - 0.2}] [expr {$rt_head - 0.2}] $rt_timer [expr {$rt_head + 0.2}]

# the metal stops 0.115 um above the ring contact to stay 0.28 um clear of the anode plate
rect m1 [expr {$timer_x - 0.2}] [expr {$rt_head - 0.2}] [expr {$timer_x + 0.2}] [expr {$ring_y + 0.115}]
rect li [expr {$timer_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$timer_x + 0.2}] [expr {$ring_y + 0.085}]
rect mcon [expr {$timer_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$timer_x + 0.085}] [expr {$ring_y + 0.085}]

# anode plate and guard ring of D_C to the ground ring
set plate_x1 [expr {$dc_x - $dc_w / 2.0 + 0.03}]
set plate_y2 [expr {$dc_y + $dc_l / 2.0}]
rect m1 [expr {$plate_x1 + 8}] [expr {$plate_y2 - 0.1}] [expr {$plate_x1 + 32}] $height
rect m1 0 [expr {$dc_y - 12}] [expr {$plate_x1 + 0.2}] [expr {$dc_y + 12}]
rect li [expr {$plate_x1 + 3}] [expr {$plate_y2 + 1.03}] 38 [expr {$height - 0.2}]

# ports
label_port VDD m2 [expr {$width - 0.5}] 11.75 $width 12.25 1
label_port GATE m2 0 10.6 0.5 11.6 2
label_port VSS m1 30 0 40 $tap 3

select top cell
gds write papwell_detector.gds
quit -noprompt
