drc off
load arcwake_detector -force

# GEOMETRY
set unit_pitch 2.6               ;# I_det and I_fol units, rotated so that each gate runs vertically
set unit_pad 8.03                ;# inner edge of a unit's source and drain pads, from its centre
set segment_count 32
set segment_length 221.25        ;# eight segments for each schematic resistor of 1770 um
set segment_pitch 0.83           ;# set by the kit's generator for W = 0.35
set segment_pad {110.57 112.675} ;# end contacts of each segment, from the array's centre
set x_resistor 14
set y_resistor 115

set trunk_outamp 30              ;# vertical m3 trunks between the resistor and the devices
set trunk_vref 31.5
set trunk_x 33
set trunk_vss 78
set trunk_vdd 79.5
set trunk_width 0.6

set x_row 38                     ;# first unit of each row, a dummy
set y_fol 11
set y_det 52

set x_m1 40.5
set y_m1 31
set m1_source 1.29               ;# outer strips of the two-finger M1, either side of its drain
set m1_gate 5.16                 ;# lower edge of M1's upper gate contacts
set x_m2 45.5
set y_m2 29.775                  ;# lower gate contact of M2 level with M1's drain strap
set m2_pad 1.145
set m2_gate 1.275                ;# gate contacts of M2 and MFC, from the device centre
set x_mfc 48.4                   ;# beside M2, so that FD is one short m1 bridge
set ring {37 23.5 51.5 38}

set x_cascode 45                 ;# MCAS above the I_det row, drain end towards the X trunk
set y_cascode 63.2
set cascode_pad 8.145            ;# source and drain pads of MCAS, from its centre
set cascode_gate 0.53            ;# gate contact strips either side of MCAS
set trunk_vbpc 49
set trunk_vbnc $x_mfc

set x_co 42
set y_co 70
set x_bypass {48 67.5}
set y_bypass {87 106}

# DEVICES
# The generators draw in internal units, so they run before the switch to microns.
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    w 0.35 l $segment_length nx $segment_count viagb 100]
set rectifier [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 10 l 1 nf 2 guard 0]
set follower [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 2 l 2 nf 1 guard 0]
set sink_unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 16 nf 1 guard 0]
set source_unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 1 l 16 nf 1 guard 0]
set cascode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 0.42 l 16 nf 1 guard 0]
set output_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7.4 l 7.4]
set bypass_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 17 l 17]
units microns

# PROCEDURES
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A single cut with both metals 0.06 um or more beyond it on every side.
proc via {type x y} {
    switch $type {
        via1 {set half 0.13; set lower m1; set upper m2; set margin 0.06}
        via2 {set half 0.14; set lower m2; set upper m3; set margin 0.12}
        via3 {set half 0.16; set lower m3; set upper m4; set margin 0.12}
    }
    set outer [expr {$half + $margin}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent $x $y
}

proc pin {net layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

# Horizontal tap strip with contacts, li and m1 along its whole length.
proc tap_strip {type x1 x2 y} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $type $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.145}] [expr {$x2 + 0.06}] [expr {$y + 0.145}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# P-tap ring on the centre lines x1 y1 x2 y2, metal all round.
proc substrate_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psd [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        if {$a == $c} {
            set cut [list [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]]
        } else {
            set cut [list [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]]
        }
        rect psc {*}$cut
        rect mcon {*}$cut
    }
}

# One row of W 1 L 16 units on a shared gate, with a dummy at each end.
# Upper pads go to the drain bus, lower pads straight down to the tap strip
# and its rail. Each dummy is covered in m1 from the lower tap strip to the
# upper one, so that all its terminals sit on the rail and both strips are
# joined. Returns the x of the last unit.
proc unit_row {cell count y0 tap gate_offset gate_net} {
    global x_row unit_pitch unit_pad
    set last [expr {$count + 1}]
    set x_last [expr {$x_row + $last * $unit_pitch}]
    set y_tap [expr {$y0 - 9.2}]
    set y_tap_top [expr {$y0 + 9.6}]
    set y_drain [expr {$y0 + 8.5}]

    for {set index 0} {$index <= $last} {incr index} {
        set x [expr {$x_row + $index * $unit_pitch}]
        place $cell $x $y0 90
        via via1 $x $y_tap
        if {$index == 0 || $index == $last} {
            rect m1 [expr {$x - $gate_offset - 0.115}] [expr {$y_tap - 0.3}] \
                [expr {$x + $gate_offset + 0.115}] $y_tap_top
            continue
        }
        rect m1 [expr {$x - 0.5}] [expr {$y_tap - 0.3}] [expr {$x + 0.5}] [expr {$y0 - $unit_pad}]
        rect m1 [expr {$x - 0.5}] [expr {$y0 + $unit_pad}] [expr {$x + 0.5}] [expr {$y0 + 8.8}]
        via via1 $x $y_drain
        via via1 [expr {$x + $gate_offset}] $y0
    }

    tap_strip $tap [expr {$x_row - 0.9}] [expr {$x_last + 0.9}] $y_tap
    tap_strip $tap [expr {$x_row - 0.9}] [expr {$x_last + 0.9}] $y_tap_top
    hwire m2 $y_tap [expr {$x_row - 1}] [expr {$x_last + 1}] 0.7
    hwire m2 $y0 [expr {$x_row + $unit_pitch}] [expr {$x_last - $unit_pitch + $gate_offset + 0.3}]
    pin $gate_net m2 [expr {$x_row + $unit_pitch + 0.3}] $y0
    return $x_last
}

# I_FOL SINKS
set x_fol_last [unit_row $sink_unit 6 $y_fol psc 0.775 VBN]
set y_fol_drain [expr {$y_fol + 8.5}]
hwire m2 $y_fol_drain $trunk_outamp [expr {$x_fol_last - $unit_pitch + 0.5}] 0.55
via via2 $trunk_outamp $y_fol_drain

# I_DET SOURCES
# The well runs on over the cascode and 2.5 um beyond it, so that the fringe
# field of VBPC ends on the well, which follows VDD, rather than on the substrate.
set x_det_last [unit_row $source_unit 8 $y_det nsc 0.82 VBP]
rect nwell [expr {$x_row - 1.6}] [expr {$y_det - 9.8}] [expr {$x_det_last + 1.6}] [expr {$y_cascode + 2.5}]
set y_det_drain [expr {$y_det + 8.5}]
hwire m2 $y_det_drain [expr {$x_row + $unit_pitch - 0.5}] [expr {$x_det_last - $unit_pitch + 0.5}] 0.55
set y_det_rail [expr {$y_det - 9.2}]
hwire m2 $y_det_rail $x_det_last $trunk_vdd 0.7
via via2 $trunk_vdd $y_det_rail

# CASCODE
# MCAS lies along the top of the row and shares its upper tap strip. Its source
# comes down to the CAS bus, and its drain is at the far end beside the X trunk,
# which keeps X off the well, the tap strips and CAS.
place $cascode $x_cascode $y_cascode
set x_cas [expr {$x_cascode + $cascode_pad}]
via via1 $x_cas $y_cascode
vwire m2 $x_cas $y_det_drain $y_cascode
pin CAS m2 $x_cas [expr {$y_det_drain + 1}]

set x_cascode_drain [expr {$x_cascode - $cascode_pad}]
via via1 $x_cascode_drain $y_cascode
hwire m2 $y_cascode $trunk_x $x_cascode_drain
via via2 $trunk_x $y_cascode

# Upper gate strip to VBPC
set y_vbpc [expr {$y_cascode + $cascode_gate}]
via via1 $trunk_vbpc $y_vbpc
via via2 $trunk_vbpc $y_vbpc

# RECTIFIER AND FOLLOWER
place $rectifier $x_m1 $y_m1
place $follower $x_m2 $y_m2
place $follower $x_mfc $y_m2     ;# MFC, the same size as M2
substrate_ring {*}$ring
lassign $ring ring_left ring_bottom ring_right ring_top
via via1 $ring_right $ring_bottom
hwire m2 $ring_bottom $ring_right $trunk_vss
via via2 $trunk_vss $ring_bottom

# M1 gates joined above the device, then to VREF
set y_gate [expr {$y_m1 + $m1_gate + 0.34}]
rect m1 [expr {$x_m1 - 1.125}] [expr {$y_m1 + $m1_gate}] [expr {$x_m1 + 1.125}] [expr {$y_gate + 0.25}]
via via1 $x_m1 $y_gate
hwire m2 $y_gate $trunk_vref $x_m1
via via2 $trunk_vref $y_gate

# M1 sources
set y_rfin [expr {$y_m1 + 2.5}]
via via1 [expr {$x_m1 - $m1_source}] $y_rfin
via via1 [expr {$x_m1 + $m1_source}] $y_rfin
hwire m2 $y_rfin [expr {$x_m1 - $m1_source}] [expr {$x_m1 + $m1_source}]
pin RFIN m2 $x_m1 $y_rfin

# X: M1 drain and M2 gate
set y_x [expr {$y_m1 - 2.5}]
via via1 $x_m1 $y_x
via via1 $x_m2 $y_x
hwire m2 $y_x $trunk_x $x_m2
via via2 $trunk_x $y_x

# M2 source to OUTAMP
via via1 [expr {$x_m2 - $m2_pad}] $y_m2
hwire m2 $y_m2 $trunk_outamp [expr {$x_m2 - $m2_pad}]
via via2 $trunk_outamp $y_m2

# FD: M2 drain to MFC source
set x_fd [expr {($x_m2 + $x_mfc) / 2.0}]
hwire m1 $y_m2 [expr {$x_m2 + $m2_pad}] [expr {$x_mfc - $m2_pad}] 1
pin FD m1 $x_fd $y_m2

# MFC drain to VDD, upper gate contact to VBNC
via via1 [expr {$x_mfc + $m2_pad}] $y_m2
hwire m2 $y_m2 [expr {$x_mfc + $m2_pad}] $trunk_vdd
via via2 $trunk_vdd $y_m2
set y_vbnc [expr {$y_m2 + $m2_gate}]
via via1 $trunk_vbnc $y_vbnc
via via2 $trunk_vbnc $y_vbnc

# OUTPUT CAPACITOR
place $output_cap $x_co $y_co
via via3 $trunk_x $y_co
hwire m4 $y_co $trunk_x [expr {$x_co - 3}] 1
hwire m3 $y_co [expr {$x_co + 4.5}] [expr {$trunk_vss + $trunk_width / 2}] 2

# BYPASS CAPACITORS
# The four bottom plates share one m3 sheet on VSS. The top plates are joined
# through the gap between the rows, clear of each part's own bottom-plate
# contact on m4 at its right-hand side.
foreach y $y_bypass {
    foreach x $x_bypass {
        place $bypass_cap $x $y
    }
}
lassign $y_bypass y_bypass_low y_bypass_high
set y_bypass_gap [expr {($y_bypass_low + $y_bypass_high) / 2.0}]
rect m3 [expr {[lindex $x_bypass 0] - 9.43}] [expr {$y_bypass_low - 8.7}] \
    [expr {$trunk_vss + $trunk_width / 2}] [expr {$y_bypass_high + 8.7}]
foreach x $x_bypass {
    vwire m4 $x $y_bypass_low $y_bypass_high 2
}
hwire m4 $y_bypass_gap $trunk_vref [lindex $x_bypass 1] 0.6
via via3 $trunk_vref $y_bypass_gap

# FEEDBACK RESISTOR
# Segments run OUTAMP, FB1, FB2, FB3, VREF from left to right, eight to a
# schematic device, joined alternately at the top and at the bottom so that
# both ends and every midpoint come out at the bottom.
place $resistor $x_resistor $y_resistor
lassign $segment_pad pad_inner pad_outer
set y_pad_low [expr {$y_resistor - $pad_outer}]
set y_pad_high [expr {$y_resistor - $pad_inner}]
for {set index 0} {$index < $segment_count - 1} {incr index} {
    set x [expr {$x_resistor + ($index - ($segment_count - 1) / 2.0) * $segment_pitch}]
    set x_next [expr {$x + $segment_pitch + 0.125}]
    if {$index % 2 == 0} {
        rect m1 [expr {$x - 0.125}] [expr {$y_resistor + $pad_inner + 0.25}] \
            $x_next [expr {$y_resistor + $pad_outer - 0.25}]
    } else {
        rect m1 [expr {$x - 0.125}] [expr {$y_pad_low + 0.25}] $x_next [expr {$y_pad_high - 0.25}]
        if {($index + 1) % 8 == 0} {
            pin FB[expr {($index + 1) / 8}] m1 [expr {$x + $segment_pitch / 2}] [expr {$y_pad_low + 1}]
        }
    }
}

set x_first [expr {$x_resistor - ($segment_count - 1) / 2.0 * $segment_pitch}]
set x_final [expr {$x_resistor + ($segment_count - 1) / 2.0 * $segment_pitch}]
set y_outamp_end [expr {$y_pad_low + 0.35}]
set y_vref_end [expr {$y_pad_high - 0.35}]
via via1 $x_first $y_outamp_end
hwire m2 $y_outamp_end $x_first $trunk_outamp
via via2 $trunk_outamp $y_outamp_end
via via1 $x_final $y_vref_end
hwire m2 $y_vref_end $x_final $trunk_vref
via via2 $trunk_vref $y_vref_end

# VSS RAIL
# The I_fol row's lower rail runs on under the resistor's guard ring.
set y_rail [expr {$y_fol - 9.2}]
hwire m2 $y_rail [expr {$x_first - 0.5}] [expr {$x_row - 1}] 0.7
hwire m2 $y_rail $x_fol_last $trunk_vss 0.7
for {set x [expr {$x_first + 1}]} {$x < $x_final} {set x [expr {$x + 4}]} {
    via via1 $x $y_rail
}
via via2 $trunk_vss $y_rail

# TRUNKS
vwire m3 $trunk_outamp [expr {$y_outamp_end - 0.3}] [expr {$y_m2 + 0.3}] $trunk_width
vwire m3 $trunk_vref [expr {$y_vref_end - 0.3}] [expr {$y_bypass_gap + 0.3}] $trunk_width
vwire m3 $trunk_x [expr {$y_x - 0.3}] [expr {$y_co + 0.3}] $trunk_width
vwire m3 $trunk_vss [expr {$y_rail - 0.35}] [expr {$y_bypass_high + 8.7}] $trunk_width
vwire m3 $trunk_vdd [expr {$y_m2 - 0.3}] [expr {$y_det_rail + 0.3}] $trunk_width
vwire m3 $trunk_vbpc [expr {$y_vbpc - 0.3}] [expr {$y_cascode + 2.2}] $trunk_width
vwire m3 $trunk_vbnc [expr {$y_vbnc - 0.3}] [expr {$ring_top - 0.5}] $trunk_width

# LABELS
pin VDD m3 $trunk_vdd 35
pin VSS m3 $trunk_vss 50
pin OUTAMP m3 $trunk_outamp 15
pin VREF m3 $trunk_vref 60
pin X m3 $trunk_x 50
pin VBPC m3 $trunk_vbpc [expr {$y_cascode + 1.8}]
pin VBNC m3 $trunk_vbnc [expr {$ring_top - 1}]

select top cell
gds write arcwake_detector
quit -noprompt
