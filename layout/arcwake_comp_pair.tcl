drc off
load arcwake_comp_pair -force
units microns

# GEOMETRY
set well_gap 1.4                 ;# n-well to n-well, above the 1.27 minimum
set finger_pitch 0.79            ;# source/drain column pitch of the kit's device
set active_half_width 1.625      ;# n-well of a two-finger device
set dummy_half_width 1.23        ;# n-well of a one-finger device
set strap_width 0.6

# These edges are read from the kit's device at W 50, L 0.5 with topc 0 and viagt 100,
# measured from its centre. They must be read again if the device size changes.
set gate_pad_bottom -25.255
set gate_pad_top -25.025
set ring_metal_bottom 25.54
set ring_metal_top 25.77

set y_dp 8
set y_tail 0
set y_dn -8
set y_inn -27.2
set y_inp -28.6
set y_wn 27.2
set y_wp 28.6

# PROCEDURES
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc strap {x1 x2 y} {
    global strap_width
    rect m2 $x1 [expr {$y - $strap_width / 2}] $x2 [expr {$y + $strap_width / 2}]
}

# The source/drain columns are narrower than a via, so each via gets an m1 pad.
proc via {x y} {
    global strap_width
    set half [expr {$strap_width / 2}]
    rect m1 [expr {$x - 0.13}] [expr {$y - $half - 0.06}] [expr {$x + 0.13}] [expr {$y + $half + 0.06}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

# One well: the kit's pfet_01v8 inside its own n-tap ring, centred on x
proc well {name fingers x} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name \
        w 50 l 0.5 nf $fingers guard 1 topc 0 botc 1 viagt 100
    select cell $name
    lassign [box values] llx lly urx ury
    move to [expr {$x - ($urx - $llx) / 2}] [expr {-($ury - $lly) / 2}]
    select clear
}

# Gate pads joined and taken down to a gate bus
proc gate {x y_bus} {
    global gate_pad_bottom gate_pad_top strap_width
    rect m1 [expr {$x - 0.625}] $gate_pad_bottom [expr {$x + 0.625}] $gate_pad_top
    rect m1 [expr {$x - 0.2}] [expr {$y_bus - $strap_width / 2}] [expr {$x + 0.2}] $gate_pad_top
    via $x $y_bus
}

# Tap ring taken up to a well bus
proc tap {x y_bus} {
    global ring_metal_bottom strap_width
    rect m1 [expr {$x - 0.2}] $ring_metal_bottom [expr {$x + 0.2}] [expr {$y_bus + $strap_width / 2}]
    via $x $y_bus
}

proc pin {net index x y} {
    global strap_width
    box values $x [expr {$y - $strap_width / 2}] [expr {$x + 1}] [expr {$y + $strap_width / 2}]
    label $net c m2
    port make $index
    port use analog
}

# PLACEMENT
# Row from left to right: dummy, A, B, B, A, dummy. The four active wells are drawn alike
# and each has a neighbour at the same gap on both sides, so well edges shift both sides equally.
set x_inner [expr {$active_half_width + $well_gap / 2}]
set x_outer [expr {$x_inner + 2 * $active_half_width + $well_gap}]
set x_dummy [expr {$x_outer + $active_half_width + $well_gap + $dummy_half_width}]

well dummy_left 1 -$x_dummy
well well_a_left 2 -$x_outer
well well_b_left 2 -$x_inner
well well_b_right 2 $x_inner
well well_a_right 2 $x_outer
well dummy_right 1 $x_dummy

# DRAIN AND TAIL STRAPS
# The middle column of each well is the drain of both fingers, the outer two are sources.
set strap_end [expr {$x_outer + $finger_pitch + 0.4}]
foreach y [list $y_dp $y_tail $y_dn] {
    strap -$strap_end $strap_end $y
}

foreach {x y_drain} [list -$x_outer $y_dp -$x_inner $y_dn $x_inner $y_dn $x_outer $y_dp] {
    via $x $y_drain
    via [expr {$x - $finger_pitch}] $y_tail
    via [expr {$x + $finger_pitch}] $y_tail
}

# GATES
foreach y [list $y_inn $y_inp] {
    strap -$strap_end $strap_end $y
}
gate -$x_outer $y_inp
gate -$x_inner $y_inn
gate $x_inner $y_inn
gate $x_outer $y_inp

# WELLS
set well_end [expr {$x_dummy + 0.4}]
foreach y [list $y_wn $y_wp] {
    strap -$well_end $well_end $y
}
tap -$x_outer $y_wp
tap -$x_inner $y_wn
tap $x_inner $y_wn
tap $x_outer $y_wp

# DUMMIES
# Gate, source and drain are shorted to the dummy's own ring, WP on the left and WN on the right.
foreach {x y_bus} [list -$x_dummy $y_wp $x_dummy $y_wn] {
    rect m1 [expr {$x - 0.51}] $gate_pad_bottom [expr {$x + 0.51}] $ring_metal_top
    tap $x $y_bus
}

# PORTS
pin TAIL 1 -$strap_end $y_tail
pin INP 2 -$strap_end $y_inp
pin INN 3 -$strap_end $y_inn
pin DP 4 -$strap_end $y_dp
pin DN 5 -$strap_end $y_dn
pin WP 6 -$well_end $y_wp
pin WN 7 -$well_end $y_wn

select top cell
gds write arcwake_comp_pair
quit -noprompt
