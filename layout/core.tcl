# Run in Magic batch from the project root; every coordinate below is in microns.
snap internal
set output_dir [file normalize build/layout]
file mkdir $output_dir

# DRAWING HELPERS

proc um {value} {
    return [expr {round($value * 200)}]
}

proc area {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

# A kit device with its generator's defaults and the given overrides. The generators draw at
# the origin of the cell being edited and clear what it held, so every device but the load's
# resistor is drawn in a cell of its own by part and placed by place.
proc device {generator overrides} {
    area 0 0 0 0
    set parameters [dict merge [sky130::${generator}_defaults] $overrides]
    sky130::${generator}_draw $parameters
}

proc part {cell generator overrides} {
    load $cell -silent
    device $generator $overrides
    return $cell
}

# An instance of a cell with its origin at (x, y) in the cell being edited
proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# The kit's nfet generator spaces fingers shorter than 0.185 um as if they were that long.
proc finger_pitch {length} {
    set half [expr {round(max($length, 0.185) * 100) / 200.0}]
    return [expr {2 * $half + 0.29}]
}

# Source and drain strips of a generator's MOS, centred on the origin, up to metal2: the strips of
# parity upper join a band along the top of the fingers and the others one along the bottom
proc mos_bands {fingers pitch half band upper} {
    set first [expr {-$fingers * $pitch / 2.0}]
    set last [expr {-$first}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$first + $strip * $pitch}]
        if {$strip % 2 == $upper} {
            set y1 [expr {$half - $band}]
            set y2 $half
        } else {
            set y1 [expr {-$half}]
            set y2 [expr {-$half + $band}]
        }
        strap metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        strap via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
    strap metal2 [expr {$first - 0.16}] [expr {$half - $band}] [expr {$last + 0.16}] $half
    strap metal2 [expr {$first - 0.16}] [expr {-$half}] [expr {$last + 0.16}] [expr {-$half + $band}]
}

proc strap {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# A port label; its box is kept by cell for the macro's routes
proc pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    dict set ::pins [cellname list self] $name [list $layer $x1 $y1 $x2 $y2]
}

proc write_cell {cell} {
    global output_dir
    select top cell
    gds write [file join $output_dir $cell.gds]
}

# LOAD
# one straight 1.41 um resistor, outp at the top, outn at the bottom, its guard ring on vss
proc draw_load {} {
    load load -silent
    device sky130_fd_pr__res_high_po_1p41 {l 8.5 viagt 100 viagb 100}
    # Each head comes up to a metal2 pad: Magic's hierarchical extraction joins the macro's
    # straps to plain metal, not to metal drawn over a child's contact array.
    foreach y {5.6 -5.6} {
        mirror_via via1 0 $y
        strap metal2 -0.6 [expr {$y - 0.6}] 0.6 [expr {$y + 0.6}]
    }
    pin outp metal1 -0.6 5.0 0.6 6.2
    pin outn metal1 -0.6 -6.2 0.6 -5.0
    pin vss metal1 -1.2 6.8 1.2 7.0
    write_cell load
}

# CG PAIR
# p half mirrored on the left of the n half; each half stacks the CG device, the sink and the
# degeneration row, and neighbouring guard rings share their lines

# Half sizes of the guard ring's centre line. The generator leaves the ring in FIXED_BBOX, which
# is cleared so that the cell keeps its drawn bounding box.
proc cg_pair_ring {} {
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    property FIXED_BBOX ""
    set scale [expr {2.0 * [um 1]}]
    return [list [expr {($x2 - $x1) / $scale}] [expr {($y2 - $y1) / $scale}]]
}

# An nfet with its gate rows tied on a bar over the ring's left side, the strips of parity upper
# strapped on metal2 along the top of the fingers and the others along the bottom
proc cg_pair_mos {cell width length fingers upper strap_height} {
    load $cell -silent
    set finger [expr {double($width) / $fingers}]
    # The ring's bottom line lies on the top line of the ring below, whose contacts serve both;
    # two cut arrays on one line would not align.
    device sky130_fd_pr__nfet_01v8 [list w $finger l $length nf $fingers gbc 0]
    lassign [cg_pair_ring] ring_x ring_y
    set pitch [finger_pitch $length]
    set half [expr {$finger / 2.0}]
    set first [expr {-$fingers * $pitch / 2.0}]
    set last [expr {-$first}]

    # gate rows over the poly contacts, and their bar
    set row [expr {$half + 0.275}]
    set row_end [expr {$last - $pitch / 2.0 + 0.145}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {$row - 0.115}] $row_end [expr {$row + 0.115}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {-$row - 0.115}] $row_end [expr {-$row + 0.115}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {-$row - 0.115}] [expr {-$ring_x + 0.2}] [expr {$row + 0.115}]

    # strips to straps
    mos_bands $fingers $pitch $half $strap_height $upper
    return [list $ring_x $ring_y $half $first $last]
}

# A row of straight res_high_po units, top heads on a metal2 strap, bottom heads on the ring
proc cg_pair_degeneration {cell width length units} {
    load $cell -silent
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    device $generator [list l $length nx $units viagb 100]
    lassign [cg_pair_ring] ring_x ring_y
    set pitch [expr {$width + 0.48}]
    set body [expr {$length / 2.0 - 0.08}]
    set via [expr {max(0.13, $width / 2.0 - 0.2)}]
    set first [expr {-($units - 1) * $pitch / 2.0}]

    # top heads
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$first + $unit * $pitch}]
        strap metal1 [expr {$x - $via - 0.03}] [expr {$body + 0.15}] [expr {$x + $via + 0.03}] [expr {$body + 2.0}]
        strap via1 [expr {$x - $via}] [expr {$body + 0.2}] [expr {$x + $via}] [expr {$body + 1.95}]
    }
    strap metal2 [expr {$first - $width / 2.0}] [expr {$body + 0.15}] [expr {-$first + $width / 2.0}] [expr {$body + 2.0}]

    # bottom heads
    strap metal1 [expr {-$ring_x}] [expr {-$ring_y - 0.115}] $ring_x [expr {-$body - 0.025}]
    return [list $ring_x $ring_y $body]
}

proc draw_cg_pair {} {
    set m1_width 90
    set m1_length 0.15
    set m1_fingers 9
    set ms_width 266
    set ms_length 0.25
    set ms_fingers 26
    set rs_width 1.41
    set rs_length 12.2
    set rs_units 19
    set strap_height 2.0

    # DEVICES
    # CG drains on the even strips, which include both ends; the sink drains on the odd strips
    lassign [cg_pair_mos cg_pair_cg $m1_width $m1_length $m1_fingers 0 $strap_height] \
        cg_x cg_y cg_half cg_first cg_last
    lassign [cg_pair_mos cg_pair_sink $ms_width $ms_length $ms_fingers 1 $strap_height] \
        sink_x sink_y sink_half sink_first sink_last
    lassign [cg_pair_degeneration cg_pair_degeneration $rs_width $rs_length $rs_units] \
        rs_x rs_y rs_body

    # PLACEMENT
    load cg_pair -silent
    set rs_centre $rs_y
    set sink_centre [expr {2 * $rs_y + $sink_y}]
    set cg_centre [expr {2 * $rs_y + 2 * $sink_y + $cg_y}]
    foreach {cell x y} [list cg_pair_degeneration $rs_x $rs_centre cg_pair_sink $sink_x $sink_centre \
            cg_pair_cg $cg_x $cg_centre] {
        getcell $cell child 0 0 parent [um $x] [um $y]
        getcell $cell h child 0 0 parent [um -$x] [um $y]
    }

    # STRAP ENDS
    set sp_top [expr {$sink_centre - $sink_half + $strap_height}]
    set sp_bottom [expr {$rs_centre + $rs_body + 0.15}]
    set in_top [expr {$cg_centre - $cg_half + $strap_height}]
    set in_bottom [expr {$sink_centre + $sink_half - $strap_height}]
    set dp_bottom [expr {$cg_centre + $cg_half - $strap_height}]
    set dp_top [expr {$cg_centre + $cg_y + 0.4}]
    set sink_inner [expr {$sink_x + $sink_first - 0.16}]
    set sink_outer [expr {$sink_x + $sink_last + 0.16}]
    set cg_inner [expr {$cg_x + $cg_first - 0.16}]
    set cg_outer [expr {$cg_x + $cg_last + 0.16}]

    # SINK SOURCES TO DEGENERATION
    strap metal2 $sink_inner $sp_bottom $sink_outer $sp_top
    strap metal2 -$sink_outer $sp_bottom -$sink_inner $sp_top

    # PORTS
    foreach {side input drain} {1 inn dn -1 inp dp} {
        set x1 [expr {min($side * $cg_inner, $side * $cg_outer)}]
        set x2 [expr {max($side * $cg_inner, $side * $cg_outer)}]
        strap metal2 $x1 $in_bottom $x2 $in_top
        pin $input metal2 $x1 $in_bottom $x2 $in_top
        strap metal2 $x1 $dp_bottom $x2 $dp_top
        pin $drain metal2 $x1 $dp_bottom $x2 $dp_top
    }
    strap metal1 -0.2 [expr {$cg_centre - 0.5}] 0.2 [expr {$cg_centre + 0.5}]
    pin vbcg metal1 -0.2 [expr {$cg_centre - 0.5}] 0.2 [expr {$cg_centre + 0.5}]
    strap metal1 -0.2 [expr {$sink_centre - 0.5}] 0.2 [expr {$sink_centre + 0.5}]
    pin vbsink metal1 -0.2 [expr {$sink_centre - 0.5}] 0.2 [expr {$sink_centre + 0.5}]
    strap metal1 -1.0 -0.115 1.0 0.115
    pin vss metal1 -1.0 -0.115 1.0 0.115
    write_cell cg_pair
}

# CS PAIR
# p half on the left, n half its mirror image on the right; each half stacks the CS row, the test
# switch, the gate resistor and the Cc array, and the gate, test and bias lines share a channel on
# the axis

# A via with both of its metals grown 0.06 um around it
proc cs_pair_via {contact x1 y1 x2 y2} {
    foreach metal [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $contact] {
        strap $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    strap $contact $x1 $y1 $x2 $y2
}

# A strap on the p half and its mirror image on the n half
proc cs_pair_mirror {layer x1 y1 x2 y2} {
    strap $layer $x1 $y1 $x2 $y2
    strap $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Centre line of an nfet's guard ring, from the middle of the device. The generator leaves a
# FIXED_BBOX, which is cleared so that the cell keeps its drawn bounding box.
proc cs_pair_ring {fingers pitch} {
    property FIXED_BBOX ""
    return [expr {($fingers * $pitch + 0.29) / 2.0 + 0.425}]
}

# Gate rows of a group of fingers, top and bottom, run out over the ring to a spine
proc cs_pair_gate_rows {half x1 x2} {
    strap metal1 $x1 [expr {$half + 0.16}] $x2 [expr {$half + 1.6}]
    strap metal1 $x1 [expr {-$half - 1.6}] $x2 [expr {-$half - 0.16}]
}

# CS ROW
# Cascode and CS device are fingers of one diffusion, the cascode on the left; the strip between
# them and every second strip from it is the cascode node, strapped on metal2 over the upper half.
# Drains of the cascode and sources of the CS device share the lower metal2 track, split at that
# strip. The CS gate spine on the right carries a via stack for the gate line above.
proc cs_pair_row {cascode_fingers gain_fingers width length} {
    load cs_pair_row -silent
    set fingers [expr {$cascode_fingers + $gain_fingers}]
    if {$cascode_fingers % 2} {
        set coverage {viadrn +50 viasrc -50}
    } else {
        set coverage {viadrn -50 viasrc +50}
    }
    device sky130_fd_pr__nfet_01v8 [concat [list w $width l $length nf $fingers] $coverage]
    set pitch [finger_pitch $length]
    set ring [cs_pair_ring $fingers $pitch]
    set half [expr {$width / 2.0}]
    set first [expr {-$fingers * $pitch / 2.0}]
    set split [expr {$first + $cascode_fingers * $pitch}]

    # gates
    cs_pair_gate_rows $half [expr {-$ring - 1.2}] [expr {$split - 0.095}]
    cs_pair_gate_rows $half [expr {$split + 0.095}] [expr {$ring + 1.2}]
    strap metal1 [expr {-$ring - 1.2}] [expr {-$half - 1.6}] [expr {-$ring - 0.6}] [expr {$half + 1.6}]
    strap metal1 [expr {$ring + 0.6}] [expr {-$half - 1.6}] [expr {$ring + 1.2}] [expr {$half + 2.2}]
    strap metal2 [expr {$ring + 0.6}] [expr {$half + 1.7}] [expr {$ring + 1.2}] [expr {$half + 2.9}]
    cs_pair_via via1 [expr {$ring + 0.66}] [expr {$half + 1.76}] [expr {$ring + 1.14}] [expr {$half + 2.14}]
    cs_pair_via via2 [expr {$ring + 0.66}] [expr {$half + 2.31}] [expr {$ring + 1.14}] [expr {$half + 2.84}]

    # strips
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$first + $strip * $pitch}]
        if {($strip - $cascode_fingers) % 2 == 0} {
            strap via1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$half - 0.45}]
        } else {
            strap via1 [expr {$x - 0.13}] [expr {0.45 - $half}] [expr {$x + 0.13}] -0.5
        }
    }
    set inner [expr {$cascode_fingers % 2}]
    set outer [expr {$fingers - ($fingers - $cascode_fingers) % 2}]
    strap metal2 [expr {$first + $inner * $pitch - 0.2}] 0.35 [expr {$first + $outer * $pitch + 0.2}] [expr {$half - 0.3}]
    strap metal2 [expr {-$ring - 2.0}] [expr {0.3 - $half}] [expr {$split - $pitch + 0.2}] -0.35
    strap metal2 [expr {$split + $pitch - 0.2}] [expr {0.3 - $half}] [expr {$ring + 2.0}] -0.35

    # ring to the source track
    strap metal1 [expr {$ring - 0.145}] [expr {0.4 - $half}] [expr {$ring + 0.145}] -0.45
    strap mcon [expr {$ring - 0.085}] [expr {0.5 - $half}] [expr {$ring + 0.085}] -2.7
    strap via1 [expr {$ring - 0.13}] -2.4 [expr {$ring + 0.13}] -0.6
    return [list $ring $half]
}

# TEST SWITCH
# gate-side strips (odd) on the upper metal2 track, bias-side strips on the lower, both out to the right
proc cs_pair_switch {width length fingers} {
    load cs_pair_switch -silent
    set finger [expr {double($width) / $fingers}]
    device sky130_fd_pr__nfet_01v8 [list w $finger l $length nf $fingers viadrn +50 viasrc -50]
    set pitch [finger_pitch $length]
    set ring [cs_pair_ring $fingers $pitch]
    set half [expr {$finger / 2.0}]
    set first [expr {-$fingers * $pitch / 2.0}]

    cs_pair_gate_rows $half [expr {$first + 0.095}] [expr {$ring + 1.2}]
    strap metal1 [expr {$ring + 0.6}] [expr {-$half - 1.6}] [expr {$ring + 1.2}] [expr {$half + 1.6}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$first + $strip * $pitch}]
        if {$strip % 2} {
            strap via1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$half - 0.45}]
        } else {
            strap via1 [expr {$x - 0.13}] [expr {0.45 - $half}] [expr {$x + 0.13}] -0.5
        }
    }
    strap metal2 [expr {$first + $pitch - 0.2}] 0.35 [expr {$ring + 3.0}] [expr {$half - 0.3}]
    strap metal2 [expr {$first - 0.2}] [expr {0.3 - $half}] [expr {$ring + 6.0}] -0.35
    return [list $ring $half]
}

# GATE RESISTOR
# drawn upright, both heads brought out past the ring to a metal2 pad
proc cs_pair_rg {width length} {
    load cs_pair_rg -silent
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    device $generator [list l $length]
    property FIXED_BBOX ""
    set body [expr {$length / 2.0}]
    foreach side {1 -1} {
        foreach {layer x near far} {metal1 0.2 1.0 4.0 via1 0.2 3.4 3.95 metal2 0.3 3.3 4.1} {
            set y1 [expr {$side * ($body + $near)}]
            set y2 [expr {$side * ($body + $far)}]
            strap $layer -$x [expr {min($y1, $y2)}] $x [expr {max($y1, $y2)}]
        }
    }
    return $body
}

# COUPLING CAPACITOR

# Equal MIM units in columns and rows; the generator ties each column's plates on metal4. Top
# plates meet on a metal4 bar above the array, and bottom plates on metal3 across the row gaps
# and under the bar, so that the top-plate links face the bottom plate and not the substrate.
# Returns the half sizes of the bottom plates and the height of the bar's lower edge.
proc mim_array {cell side columns rows} {
    load $cell -silent
    device sky130_fd_pr__cap_mim_m3_1 [list w $side l $side nx $columns ny $rows]
    property FIXED_BBOX ""
    set pitch_x [expr {$side + 3.06}]
    set pitch_y [expr {$side + 1.6}]
    set plate_x [expr {($columns * $pitch_x - 1.2) / 2.0}]
    set plate_y [expr {($rows * $pitch_y - 1.2) / 2.0}]
    set top [expr {$rows * $pitch_y / 2.0}]

    # top plates
    # A lone unit's plate stops 1 um short of the row's pitch, where the stubs must still reach.
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {($column - ($columns - 1) / 2.0) * $pitch_x - 0.73}]
        strap metal4 [expr {$x - $side / 2.0 + 0.195}] [expr {$top - 1.1}] [expr {$x + $side / 2.0 - 0.195}] [expr {$top + 0.6}]
    }
    set edge [expr {($columns - 1) * $pitch_x / 2.0 + 0.73 + $side / 2.0 - 0.195}]
    strap metal4 -$edge [expr {$top + 0.6}] [expr {$edge - 1.46}] [expr {$top + 1.6}]

    # bottom plates
    strap metal3 -$plate_x $plate_y $plate_x [expr {$top + 1.7}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
        for {set row 1} {$row < $rows} {incr row} {
            set y [expr {($row - $rows / 2.0) * $pitch_y}]
            strap metal3 [expr {$x - $side / 2.0 - 0.93}] [expr {$y - 0.6}] [expr {$x + $side / 2.0 + 0.93}] [expr {$y + 0.6}]
        }
    }
    return [list $plate_x $plate_y $top]
}

# Cc: the array's top bar is the input pin, and a second metal3 strap joins the bottom plates
# under the array
proc cs_pair_cc {side units columns} {
    if {$units % $columns} {
        error "cs_pair: $units Cc units do not fill $columns columns"
    }
    lassign [mim_array cs_pair_cc $side $columns [expr {$units / $columns}]] plate_x plate_y top
    strap metal3 -$plate_x [expr {-$plate_y - 1.0}] $plate_x [expr {-$plate_y}]
    return [list $plate_x $plate_y $top]
}

proc draw_cs_pair {} {
    set m2_width 1030
    set m2_length 0.15
    set m2_fingers 103
    set m2c_width 650
    set m2c_length 0.15
    set m2c_fingers 65
    set sw_width 400
    set sw_length 0.15
    set sw_fingers 40
    set rg_width 0.35
    set rg_length 11.5
    set cc_side 25
    set cc_units 32
    set cc_columns 4

    # The CS device and its cascode share one diffusion, so their fingers must match.
    set finger [expr {double($m2_width) / $m2_fingers}]
    if {abs($m2c_width - $finger * $m2c_fingers) > 1e-6 || $m2c_length != $m2_length} {
        error "cs_pair: M2 and M2c need the same finger width and length to share diffusion"
    }

    # CHILD CELLS
    lassign [cs_pair_row $m2c_fingers $m2_fingers $finger $m2_length] row_ring row_half
    lassign [cs_pair_switch $sw_width $sw_length $sw_fingers] switch_ring switch_half
    set rg_body [cs_pair_rg $rg_width $rg_length]
    lassign [cs_pair_cc $cc_side $cc_units $cc_columns] cc_x cc_y cc_top

    # PLACEMENT
    # the row's gate spine lands on the gate line at x = -3.3, the switch's test spine at x = -5.1
    set row_x [expr {-$row_ring - 4.2}]
    set row_y [expr {$row_half + 3.8}]
    set switch_x [expr {-$switch_ring - 6.0}]
    set switch_y [expr {$row_y + $row_half + $switch_half + 3.8}]
    set rg_x [expr {-$rg_body - 5.9}]
    set rg_y [expr {$switch_y + $switch_half + 2.6}]
    set strap_y [expr {$rg_y + 1.6}]
    set cc_x0 [expr {-3.0 - $cc_x}]
    set cc_y0 [expr {$strap_y + 1.0 + $cc_y}]
    load cs_pair -silent
    foreach {cell x y orientation} [list cs_pair_row $row_x $row_y 0 cs_pair_switch $switch_x $switch_y 0 \
            cs_pair_rg $rg_x $rg_y 90 cs_pair_cc $cc_x0 $cc_y0 0] {
        box 0 0 0 0
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
        getcell $cell ${orientation}h child 0 0 parent [um [expr {-$x}]] [um $y]
    }

    # SUBSTRATE TIES
    # the switch and resistor rings reach the row ring, whose right side is on vss, through li
    set row_ring_top [expr {$row_y + $row_half + 0.7}]
    set switch_ring_bottom [expr {$switch_y - $switch_half - 0.7}]
    set switch_ring_top [expr {$switch_y + $switch_half + 0.7}]
    set rg_ring_bottom [expr {$rg_y - 0.655}]
    foreach offset {-12 0 12} {
        set x [expr {$switch_x + $offset}]
        cs_pair_mirror locali [expr {$x - 0.25}] $row_ring_top [expr {$x + 0.25}] $switch_ring_bottom
        set x [expr {$rg_x + $offset * 0.8}]
        cs_pair_mirror locali [expr {$x - 0.25}] $switch_ring_top [expr {$x + 0.25}] $rg_ring_bottom
    }

    # CASCODE GATE LINE
    set spine_x [expr {$row_x - $row_ring - 0.9}]
    cs_pair_mirror metal1 [expr {$spine_x - 0.3}] 0.35 [expr {$spine_x + 0.3}] [expr {$row_y - $row_half}]
    cs_pair_mirror via1 [expr {$spine_x - 0.24}] 0.41 [expr {$spine_x + 0.24}] 1.19
    strap metal2 [expr {$spine_x - 0.3}] 0.3 [expr {-$spine_x + 0.3}] 1.3

    # SOURCES
    set track_bottom [expr {$row_y - $row_half + 0.3}]
    set track_top [expr {$row_y - 0.35}]
    strap metal2 -2.3 $track_bottom 2.3 $track_top
    cs_pair_via via2 -0.25 [expr {$track_bottom + 0.2}] 0.25 [expr {$track_top - 0.2}]
    strap metal3 -0.5 0 0.5 [expr {$track_top - 0.1}]

    # CS GATE LINES
    set gate_bottom [expr {$row_y + $row_half + 2.25}]
    cs_pair_mirror metal3 -3.6 $gate_bottom -3.0 [expr {$strap_y + 0.5}]
    cs_pair_mirror via2 -3.54 [expr {$switch_y + 0.5}] -3.06 [expr {$switch_y + $switch_half - 0.5}]
    set rg_outer [expr {$rg_x - $rg_body - 3.7}]
    cs_pair_mirror via2 [expr {$rg_outer - 0.24}] [expr {$rg_y - 0.24}] [expr {$rg_outer + 0.24}] [expr {$rg_y + 0.24}]
    cs_pair_mirror metal3 [expr {$rg_outer - 0.3}] [expr {$rg_y - 0.3}] [expr {$rg_outer + 0.3}] [expr {$strap_y + 0.5}]

    # TEST LINE
    strap metal1 -5.4 [expr {$switch_y - 0.25}] 5.4 [expr {$switch_y + 0.25}]
    strap metal1 -1.9 0 -1.4 [expr {$switch_y - 0.25}]

    # CS BIAS LINE
    strap metal2 0 [expr {$switch_y - $switch_half + 0.3}] 1.8 [expr {$switch_y - 0.35}]
    cs_pair_via via2 1.26 [expr {$switch_y - $switch_half + 0.5}] 1.74 [expr {$switch_y - 0.55}]
    strap metal2 -2.0 [expr {$rg_y - 0.3}] 2.0 [expr {$rg_y + 0.3}]
    cs_pair_via via2 1.26 [expr {$rg_y - 0.2}] 1.74 [expr {$rg_y + 0.2}]
    strap metal3 1.2 0 1.8 [expr {$rg_y + 0.3}]

    # PORTS
    set pin_y [expr {$cc_y0 + $cc_top + 0.6}]
    set out_x [expr {$row_x - $row_ring - 2.0}]
    foreach {side input output gate} {1 inp outn gp -1 inn outp gn} {
        set x [expr {$side * ($cc_x0 - 0.73)}]
        strap metal4 [expr {$x - 1.0}] $pin_y [expr {$x + 1.0}] [expr {$pin_y + 1.0}]
        pin $input metal4 [expr {$x - 1.0}] $pin_y [expr {$x + 1.0}] [expr {$pin_y + 1.0}]
        set x [expr {$side * ($out_x + 0.3)}]
        strap metal2 [expr {$x - 0.3}] $track_bottom [expr {$x + 0.3}] $track_top
        pin $output metal2 [expr {$x - 0.3}] $track_bottom [expr {$x + 0.3}] $track_top
        set x [expr {$side * -3.3}]
        area [expr {$x - 0.3}] [expr {$strap_y - 1.0}] [expr {$x + 0.3}] $strap_y
        label $gate c metal3
    }
    pin vbcas metal2 -0.5 0.3 0.5 1.3
    pin vss metal3 -0.5 0 0.5 0.3
    pin test metal1 -1.9 0 -1.4 0.3
    pin vbcs metal3 1.2 0 1.8 0.3
    write_cell cs_pair
}

# MIRROR

# A via of the given kind centred at (x, y). The metal below is stretched along the lane or
# track that it lands on (y for via1 and via2, x for via3), the metal above just covers it.
proc mirror_via {kind x y} {
    switch $kind {
        via1 {set half 0.13; set below metal1; set above metal2; set along 0.03; set cover 0.03}
        via2 {set half 0.14; set below metal2; set above metal3; set along 0.045; set cover 0.025}
        via3 {set half 0.16; set below metal3; set above metal4; set along 0.03; set cover 0.005}
    }
    set long [expr {$half + $along}]
    if {$kind eq "via3"} {
        strap $below [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    } else {
        strap $below [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
    set wide [expr {$half + $cover}]
    if {$kind eq "via1"} {
        strap $above [expr {$x - $half}] [expr {$y - $wide}] [expr {$x + $half}] [expr {$y + $wide}]
    } else {
        strap $above [expr {$x - $wide}] [expr {$y - $wide}] [expr {$x + $wide}] [expr {$y + $wide}]
    }
    strap $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to metal1
proc mirror_mcon {x y} {
    strap locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    strap metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    strap viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A unit pfet with every gate contact below the channel, in li only so that the source and
# drain metal can run over them. Returns the part, the x of its diffusion strips, its finger
# width and the half width of its gate contact row.
proc mirror_pfet {cell width fingers length} {
    set finger [expr {double($width) / $fingers}]
    set part [part $cell sky130_fd_pr__pfet_01v8 \
        [list w $finger l $length nf $fingers guard 0 min_allc 0 topc 0 botc 1 viagate 0]]
    set pitch [expr {max(0.48, $length + 0.29)}]
    set pad [expr {max(0.33, $length)}]
    set bottom [expr {0.18 - $finger / 2}]
    for {set i 1} {$i < $fingers} {incr i} {
        set x [expr {($i - $fingers / 2.0) * $pitch}]
        strap poly [expr {$x - $pitch / 2 + $pad / 2}] [expr {$bottom - 0.485}] [expr {$x + $pitch / 2 - $pad / 2}] [expr {$bottom - 0.155}]
        strap locali [expr {$x - $pitch / 2 + $pad / 2}] [expr {$bottom - 0.405}] [expr {$x + $pitch / 2 - $pad / 2}] [expr {$bottom - 0.235}]
    }
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {($i - $fingers / 2.0) * $pitch}]
    }
    return [list $part $strips $finger [expr {($fingers - 1) * $pitch / 2 + $pad / 2}]]
}

# UNIT
# Switch, degeneration and mirror pfet stacked from vdd at the top to the drain at the bottom,
# on an nwell that abuts its neighbours. Each terminal that leaves the unit ends in a via1 on
# a lane of its own; the lanes and the tracks over them belong to the array. The stack stands
# lift above the bottom of the unit, leaving room for tracks under the drain and gate terminals.
proc mirror_unit {sizes slots lift} {
    dict with sizes {}
    lassign [mirror_pfet mirror_switch $xs_width $xs_fingers $xs_length] switch switch_strips switch_finger switch_reach
    lassign [mirror_pfet mirror_device $xm_width $xm_fingers $xm_length] unit unit_strips unit_finger unit_reach
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $xr_width]]
    set resistor [part mirror_degeneration $generator [list l $xr_length guard 0]]

    set body [expr {$xr_length - 0.16}]
    set inner [expr {min(1.0, $xr_width / 2 - 0.2)}]
    set outer [expr {$inner + 0.5}]
    set width [expr {max(3.6, $xr_width + 0.75, 2 * $outer + 0.6)}]
    set edge [expr {$width / 2}]

    # vertical stack
    set drain [expr {$lift + 0.45}]
    set unit_bottom [expr {$lift + 1.18}]
    set unit_top [expr {$unit_bottom + $unit_finger}]
    set resistor_bottom [expr {$unit_top + 0.62}]
    set resistor_top [expr {$resistor_bottom + $body + 4.32}]
    set track_top [expr {0.25 + $slots * 0.64 - 0.3}]
    set switch_bottom [expr {max($resistor_top + 1.0, $track_top + 0.2 - $switch_finger)}]
    set switch_top [expr {$switch_bottom + $switch_finger}]
    set height [expr {$switch_top + 1.02}]

    load mirror_unit -silent
    strap nwell -$edge 0 $edge $height
    place $unit 0 [expr {$unit_bottom - 0.18 + $unit_finger / 2}]
    place $switch 0 [expr {$switch_bottom - 0.18 + $switch_finger / 2}]
    place $resistor 0 [expr {$resistor_bottom + 2.16 + $body / 2}]

    # switch to rail and resistor
    set index 0
    foreach x $switch_strips {
        if {$index % 2 == 0} {
            strap metal1 [expr {$x - 0.115}] $switch_top [expr {$x + 0.115}] [expr {$switch_top + 0.5}]
        } else {
            strap metal1 [expr {$x - 0.115}] [expr {$resistor_top - 0.1}] [expr {$x + 0.115}] $switch_bottom
        }
        incr index
    }

    # resistor to unit, unit drain
    set drains {}
    set index 0
    foreach x $unit_strips {
        if {$index % 2 == 0} {
            strap metal1 [expr {$x - 0.115}] $unit_top [expr {$x + 0.115}] [expr {$resistor_bottom + 0.3}]
        } else {
            strap metal1 [expr {$x - 0.115}] [expr {$drain - 0.16}] [expr {$x + 0.115}] $unit_bottom
            lappend drains $x
        }
        incr index
    }
    strap metal1 [expr {[lindex $drains 0] - 0.13}] [expr {$drain - 0.16}] [expr {[lindex $drains end] + 0.13}] [expr {$drain + 0.16}]
    mirror_via via1 0 $drain

    # gates out on li
    set switch_gate [expr {$switch_bottom - 0.32}]
    strap locali -$outer [expr {$switch_bottom - 0.405}] -$switch_reach [expr {$switch_bottom - 0.235}]
    mirror_mcon -$outer $switch_gate
    mirror_via via1 -$outer $switch_gate
    set unit_gate [expr {$unit_bottom - 0.32}]
    strap locali $unit_reach [expr {$unit_bottom - 0.405}] $outer [expr {$unit_bottom - 0.235}]
    mirror_mcon $outer $unit_gate
    mirror_via via1 $outer $unit_gate

    # resistor heads
    set upper [expr {$resistor_top - 1.08}]
    set lower [expr {$resistor_bottom + 1.08}]
    mirror_via via1 -$inner $upper
    mirror_via via1 $inner $lower

    # vdd rail, nwell tap, supply track
    strap metal1 -$edge [expr {$switch_top + 0.2}] $edge [expr {$switch_top + 0.8}]
    strap nsubdiff -$edge [expr {$switch_top + 0.32}] $edge [expr {$switch_top + 0.68}]
    strap locali [expr {0.12 - $edge}] [expr {$switch_top + 0.335}] [expr {$edge - 0.12}] [expr {$switch_top + 0.665}]
    strap nsubdiffcont [expr {0.25 - $edge}] [expr {$switch_top + 0.415}] [expr {$edge - 0.25}] [expr {$switch_top + 0.585}]
    strap viali [expr {0.25 - $edge}] [expr {$switch_top + 0.415}] [expr {$edge - 0.25}] [expr {$switch_top + 0.585}]
    set supply [expr {$inner / 2}]
    mirror_via via1 $supply [expr {$switch_top + 0.5}]
    mirror_via via2 $supply [expr {$switch_top + 0.5}]
    strap metal3 -$edge [expr {$switch_top + 0.33}] $edge [expr {$switch_top + 0.67}]

    return [dict create width $width height $height supply [expr {$switch_top + 0.5}] \
        lanes [dict create switch -$outer upper -$inner drain 0 lower $inner gate $outer] \
        terminals [dict create switch $switch_gate upper $upper drain $drain lower $lower gate $unit_gate]]
}

# Distance from the centre of a res_high_po to the middle of its head contact
proc mirror_head {length} {
    return [expr {($length - 0.16) / 2 + 1.08}]
}

# metal1 up to metal3
proc mirror_riser {x y} {
    mirror_via via1 $x $y
    mirror_via via2 $x $y
    strap metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# TRIM INVERTER
# The pfet sits in the array's nwell under its tap row and the nfet below it. The gates meet
# between the two and the drains in a metal1 column on the right, which reaches up to the
# output's track. Returns the y of the input.
proc mirror_inverter {x pfet_width nfet_width length pfet_top nfet_top} {
    set strip [expr {$length / 2 + 0.145}]
    set pfet_bottom [expr {$pfet_top - $pfet_width}]
    set nfet_bottom [expr {$nfet_top - $nfet_width}]
    place mirror_inverter_p $x [expr {$pfet_top - 0.18 - $pfet_width / 2.0}]
    place mirror_inverter_n $x [expr {$nfet_top + 0.155 - $nfet_width / 2.0}]
    strap metal1 [expr {$x - $strip - 0.115}] $pfet_top [expr {$x - $strip + 0.115}] -0.9
    strap metal1 [expr {$x - $strip - 0.115}] [expr {$nfet_bottom - 0.6}] [expr {$x - $strip + 0.115}] $nfet_bottom
    strap metal1 [expr {$x - 0.145}] [expr {$nfet_top + 0.2}] [expr {$x + 0.145}] [expr {$pfet_bottom - 0.25}]
    strap metal1 [expr {$x + $strip - 0.115}] [expr {$pfet_bottom + 0.05}] [expr {$x + 0.8}] [expr {$pfet_bottom + 0.35}]
    strap metal1 [expr {$x + $strip - 0.115}] [expr {$nfet_top - 0.35}] [expr {$x + 0.8}] [expr {$nfet_top - 0.05}]
    strap metal1 [expr {$x + 0.57}] [expr {$nfet_top - 0.35}] [expr {$x + 0.8}] [expr {$pfet_top - 0.15}]
    return [expr {($nfet_top + $pfet_bottom - 0.05) / 2}]
}

# LEVEL SHIFT
# Rsh lies along x under the array's corner with its gate line head under the gate line
# strap, the shift sink just inside it with its own resistor below, and Cb stands beside the
# array. side is -1 for p (left) and 1 for n (right); reaches are distances from the centre
# line. Returns the y of the Rsh head and of the top plate bar, and the x of the sink's
# vss end.
proc mirror_shift {side sizes gate_reach diode_reach shift_top vbshift_y vss_top} {
    dict with sizes {}

    # Rsh
    set head [mirror_head $xsh_length]
    set resistor_y [expr {$shift_top - 1.0}]
    getcell mirror_shift_resistor 90 child 0 0 parent [um [expr {$side * ($gate_reach + $head)}]] [um $resistor_y]
    mirror_riser [expr {$side * $gate_reach}] $resistor_y
    mirror_via via3 [expr {$side * $gate_reach}] $resistor_y

    # shift sink
    set strip [expr {$xmsh_length / 2 + 0.145}]
    set sink [expr {$gate_reach - 2.4}]
    set sink_bottom [expr {$shift_top - $xmsh_width}]
    place mirror_sink [expr {$side * $sink}] [expr {$shift_top + 0.155 - $xmsh_width / 2.0}]
    set drain [expr {$side * ($sink + $strip)}]
    set source [expr {$side * ($sink - $strip)}]
    strap metal1 [expr {min($drain, $side * $gate_reach) - 0.115}] [expr {$resistor_y - 0.15}] \
        [expr {max($drain, $side * $gate_reach) + 0.115}] [expr {$resistor_y + 0.15}]

    # sink degeneration
    set sink_head [mirror_head $xrsh_length]
    set sink_resistor_y [expr {$sink_bottom - 1.0}]
    set far [expr {$side * ($sink - $strip + 2 * $sink_head)}]
    getcell mirror_sink_resistor 90 child 0 0 parent [um [expr {$side * ($sink - $strip + $sink_head)}]] [um $sink_resistor_y]
    strap metal1 [expr {$source - 0.115}] [expr {$sink_resistor_y - 0.15}] [expr {$source + 0.115}] $sink_bottom
    strap metal1 [expr {$far - 0.15}] [expr {$vss_top - 0.1}] [expr {$far + 0.15}] [expr {$sink_resistor_y + 0.1}]

    # sink gate to vbshift
    set pad [expr {$shift_top + 0.275}]
    mirror_via via1 [expr {$side * $sink}] $pad
    strap metal2 [expr {$side * $sink - 0.15}] [expr {$vbshift_y - 0.2}] [expr {$side * $sink + 0.15}] [expr {$pad + 0.2}]
    mirror_via via2 [expr {$side * $sink}] $vbshift_y

    # Cb
    # The plates stand clear of the diode node strap, which may not cover the generator's via3
    # in another cell; the columns' bottom plates are merged and the top plates joined below.
    set column [expr {$xcb_width + 3.06}]
    set row [expr {$xcb_length + 1.6}]
    set origin [expr {$diode_reach + 1.5 + $xcb_columns * $column / 2 - 0.6}]
    set half [expr {$xcb_rows * $row / 2}]
    set centre [expr {$half + 2.5}]
    if {$side < 0} {
        place mirror_bypass [expr {-$origin}] $centre
    } else {
        getcell mirror_bypass h child 0 0 parent [um $origin] [um $centre]
    }
    set stubs {}
    for {set k 0} {$k < $xcb_columns} {incr k} {
        set middle [expr {($k + 0.5 - $xcb_columns / 2.0) * $column}]
        lappend stubs [expr {$side * ($origin - $middle + 0.73)}]
        if {$k > 0} {
            set gap [expr {$side * ($origin - $middle + $column / 2)}]
            strap metal3 [expr {$gap - 0.6}] [expr {$centre - $half + 0.6}] [expr {$gap + 0.6}] [expr {$centre + $half - 0.6}]
        }
    }
    set stubs [lsort -real $stubs]
    foreach x $stubs {
        strap metal4 [expr {$x - 0.26}] [expr {$centre - $half - 1.3}] [expr {$x + 0.26}] [expr {$centre - $half}]
    }
    set bar [expr {$centre - $half - 1.0}]
    strap metal4 [expr {[lindex $stubs 0] - 0.26}] [expr {$bar - 0.3}] [expr {[lindex $stubs end] + 0.26}] [expr {$bar + 0.3}]
    set near [lindex $stubs [expr {$side < 0 ? "end" : 0}]]
    mirror_via via3 $near $bar
    mirror_via via3 [expr {$side * $gate_reach}] $bar
    strap metal3 [expr {min($near, $side * $gate_reach) - 0.19}] [expr {$bar - 0.17}] \
        [expr {max($near, $side * $gate_reach) + 0.19}] [expr {$bar + 0.17}]

    # Rsh to the bottom plates
    set outer [expr {$side * ($gate_reach + 2 * $head)}]
    mirror_riser $outer $resistor_y
    strap metal3 [expr {$outer - 0.2}] $resistor_y [expr {$outer + 0.2}] [expr {$centre - $half + 1.0}]
    return [list $resistor_y $bar $far]
}

proc draw_mirror {} {
    # DEVICE SIZES
    set xs_width 10         ;# switches xsdp .. xsu3n
    set xs_fingers 2
    set xs_length 0.15
    set xm_width 10         ;# mirror units xmdp .. xmu3n
    set xm_fingers 2
    set xm_length 0.15
    set xr_width 2.85       ;# degeneration xrdp .. xru3n
    set xr_length 3.6
    set xip_width 2         ;# trim inverters xi0p .. xi3p
    set xin_width 1         ;# and xi0n .. xi3n
    set xi_length 0.15
    set xsh_width 0.69      ;# level shift xshp, xshn
    set xsh_length 30.2
    set xcb_width 24.5      ;# bypass xcbp, xcbn, each an array of columns by rows
    set xcb_length 25
    set xcb_columns 2
    set xcb_rows 4
    set xmsh_width 2        ;# shift sinks xmshp, xmshn
    set xmsh_length 0.5
    set xrsh_width 0.35     ;# and their degeneration xrshp, xrshn
    set xrsh_length 5.5

    # UNIT MAP
    # Rows from the top. The middle column and the dots are dummies, and a ring of dummies
    # goes round. Upper case is the p side (dp to outn), lower case the n side: D diode,
    # F fixed, A B C E the trim groups of 1, 2, 4 and 8 units (bits 0 to 3). Each side is the
    # mirror image of the other, and every group of each side has its centroid on the centre
    # of the array, except bit 0: one unit a side cannot sit on the centre for both sides, so
    # each sits one column off it, p to the right. The diode, fixed and eight-unit groups are
    # also spread over the rows as evenly as their counts allow. The 12 diodes of a side leave
    # two inner slots as dummies and fill an edge slot of the bottom row, so that their
    # centroid stays exact with four diodes to a row.
    set map {
        .DdEfDfEfFcFfDfFbFfE.eFfBfFdFfCfFeFdFeDd.
        FdFfDfFfF.FeFeDcFdCa.AcDfCdEfEf.fFfFdFfDf
        edfEdFfCeFfD.FfFBDfF.fFdbfFf.dFfEcFfDeFDE
    }

    # nets of a unit: switch gate, switch drain, resistor foot, drain, gate
    set nets {
        D {vss adp rdp dp gp}       d {vss adn rdn dn gn}
        F {vss afp rfp outn gp}     f {vss afn rfn outp gn}
        A {b0 au0p ru0p outn gp}    a {b0 au0n ru0n outp gn}
        B {b1 au1p ru1p outn gp}    b {b1 au1n ru1n outp gn}
        C {b2 au2p ru2p outn gp}    c {b2 au2n ru2n outp gn}
        E {b3 au3p ru3p outn gp}    e {b3 au3n ru3n outp gn}
        . {vdd vdd vdd vdd vdd}
    }
    set terminals {switch upper lower drain gate}

    # tracks over each row from the bottom; a net named twice gets a double track
    # The p diode node and gate line run under the drain and gate terminals and the n pair over
    # them, and the lift puts the terminals between the two, so no lane of one side crosses the
    # other side's pair. A spare slot carries no track. The spares keep other metal3 off both
    # pairs, because an edge within a few microns couples along the whole row.
    set lift 2.56
    set slots {
        spare spare dp gp spare spare spare dn gn spare spare spare
        rfn outp outp b2 outn outn rfp rdn vss rdp
        ru1p ru1n ru2p ru2n ru3p ru3n
        adp adn afp afn au1p au1n au2p au2n au3p au3n
        b0 b1 b3
    }

    # ARRAY
    set unit [mirror_unit [dict create xs_width $xs_width xs_fingers $xs_fingers \
        xs_length $xs_length xm_width $xm_width xm_fingers $xm_fingers xm_length $xm_length \
        xr_width $xr_width xr_length $xr_length] [llength $slots] $lift]
    set sizes [dict create xsh_length $xsh_length xcb_width $xcb_width xcb_length $xcb_length \
        xcb_columns $xcb_columns xcb_rows $xcb_rows xmsh_width $xmsh_width \
        xmsh_length $xmsh_length xrsh_length $xrsh_length]
    part mirror_inverter_p sky130_fd_pr__pfet_01v8 [list w $xip_width l $xi_length guard 0 topc 0 botc 1]
    part mirror_inverter_n sky130_fd_pr__nfet_01v8 [list w $xin_width l $xi_length guard 0 topc 1 botc 0]
    part mirror_sink sky130_fd_pr__nfet_01v8 [list w $xmsh_width l $xmsh_length guard 0 topc 1 botc 0]
    part mirror_shift_resistor sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $xsh_width]] \
        [list l $xsh_length guard 0]
    part mirror_sink_resistor sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $xrsh_width]] \
        [list l $xrsh_length guard 0]
    part mirror_bypass sky130_fd_pr__cap_mim_m3_1 \
        [list w $xcb_width l $xcb_length nx $xcb_columns ny $xcb_rows]

    set pitch [dict get $unit width]
    set height [dict get $unit height]
    set lanes [dict get $unit lanes]
    set ends [dict get $unit terminals]
    set supply [dict get $unit supply]

    set rows [lmap line $map {string trim $line}]
    set columns [string length [lindex $rows 0]]
    set half [expr {($columns + 1) / 2}]
    set edge [expr {($half + 0.5) * $pitch}]
    set top [expr {([llength $rows] + 2) * $height}]
    set track {}
    set index 0
    foreach net $slots {
        set y [expr {0.25 + $index * 0.64}]
        if {[dict exists $track $net]} {
            dict set track $net [list [lindex [dict get $track $net] 0] [expr {$y + 0.34}]]
        } else {
            dict set track $net [list $y [expr {$y + 0.34}]]
        }
        incr index
    }

    load mirror -silent
    strap nwell [expr {-$edge - 0.6}] -1.2 [expr {$edge + 0.6}] [expr {$top + 0.3}]

    # units and lanes; taps holds each row's lane ends on each net
    set taps {}
    for {set row 0} {$row < [llength $rows] + 2} {incr row} {
        set line [string repeat . [expr {$columns + 2}]]
        if {$row > 0 && $row <= [llength $rows]} {
            set line .[lindex $rows end-[expr {$row - 1}]].
        }
        set bottom [expr {$row * $height}]
        for {set column 0} {$column < $columns + 2} {incr column} {
            set x [expr {($column - $half) * $pitch}]
            place mirror_unit $x $bottom
            foreach terminal $terminals net [dict get $nets [string index $line $column]] {
                set lane [expr {$x + [dict get $lanes $terminal]}]
                if {$net eq "vdd"} {
                    set target [expr {$bottom + $supply}]
                } elseif {[dict exists $track $net]} {
                    lassign [dict get $track $net] low high
                    set target [expr {$bottom + ($low + $high) / 2}]
                    dict lappend taps $row,$net $lane
                } else {
                    continue
                }
                set from [expr {$bottom + [dict get $ends $terminal]}]
                strap metal2 [expr {$lane - 0.15}] [expr {min($from, $target) - 0.2}] \
                    [expr {$lane + 0.15}] [expr {max($from, $target) + 0.2}]
                mirror_via via2 $lane $target
            }
        }
    }

    # STRAPS
    # p side nets leave on the left and n side nets on the right; the outputs, vss and the
    # trim lines take the middle, so that each output track carries half its row's current
    set strap {}
    set inner {rdp rfp ru1p ru2p ru3p adp afp au1p au2p au3p}
    set index 0
    foreach net $inner {
        dict set strap $net [list [expr {-$edge + 0.5 + $index * 0.9}] 0.5]
        dict set strap [string replace $net end end n] [list [expr {$edge - 0.5 - $index * 0.9}] 0.5]
        incr index
    }
    dict set strap outn {-4.5 3.0}
    dict set strap outp {4.5 3.0}
    dict set strap gp [list [expr {-$edge - 1.6}] 1.5]
    dict set strap gn [list [expr {$edge + 1.6}] 1.5]
    dict set strap dp [list [expr {-$edge - 3.8}] 2.0]
    dict set strap dn [list [expr {$edge + 3.8}] 2.0]
    foreach net {vss b0 b1 b2 b3} x {-1.4 -0.7 0 0.7 1.4} {
        dict set strap $net [list $x 0.4]
    }

    # row tracks
    set reach {}
    dict for {key xs} $taps {
        lassign [split $key ,] row net
        lassign [dict get $strap $net] x
        if {$net in {dp dn}} {
            # on to the bottom plates of Cb, stopping at their edge: metal3 drawn over a plate
            # in this cell counts as unrelated to the MiM, which wants 1.34 um of it
            lappend xs [expr {$x + ($x < 0 ? -1.2 : 1.2)}]
        }
        lassign [dict get $track $net] low high
        set bottom [expr {$row * $height}]
        set xs [lsort -real [concat $xs $x]]
        strap metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$bottom + $low}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$bottom + $high}]
        set y [expr {$bottom + ($low + $high) / 2}]
        mirror_via via3 $x $y
        dict lappend reach $net $y
    }

    # TRIM INVERTERS
    set pfet_top -1.75
    set well_bottom [expr {$pfet_top - $xip_width - 0.65}]
    set nfet_top [expr {$well_bottom - 0.55}]
    set shift_top -2.5
    set vss_top [expr {min($nfet_top - $xin_width - 0.25, $shift_top - $xmsh_width - 1.6)}]
    set vbshift_y [expr {$vss_top - 1.5}]
    set floor [expr {$vss_top - 2.5}]
    set inverters {b0 -9.0 -1.8 b1 -4.5 -2.6 b2 4.5 -3.4 b3 9.0 -1.8}
    strap nwell -10.5 $well_bottom 10.5 -1.0
    foreach {net x y} $inverters bit {0 1 2 3} {
        set input [mirror_inverter $x $xip_width $xin_width $xi_length $pfet_top $nfet_top]
        mirror_via via1 $x $input
        strap metal2 [expr {$x - 0.15}] $floor [expr {$x + 0.15}] [expr {$input + 0.2}]
        pin trim$bit metal2 [expr {$x - 0.15}] $floor [expr {$x + 0.15}] [expr {$floor + 0.3}]
        set output [expr {$x + 0.685}]
        mirror_riser $output $y
        lassign [dict get $strap $net] strap_x
        mirror_via via3 $strap_x $y
        strap metal3 [expr {min($output, $strap_x) - 0.19}] [expr {$y - 0.17}] \
            [expr {max($output, $strap_x) + 0.19}] [expr {$y + 0.17}]
        dict lappend reach $net $y
    }

    # LEVEL SHIFT AND BUSES
    set vss_y [expr {$vss_top - 0.325}]
    foreach side {-1 1} gate {gp gn} diode {dp dn} {
        lassign [mirror_shift $side $sizes [expr {abs([lindex [dict get $strap $gate] 0])}] \
            [expr {abs([lindex [dict get $strap $diode] 0])}] $shift_top $vbshift_y $vss_top] \
            resistor_y bar far
        dict lappend reach $gate $resistor_y $bar
    }
    set span [expr {abs($far) + 0.6}]
    strap psubdiff -$span [expr {$vss_top - 0.53}] $span [expr {$vss_top - 0.12}]
    strap locali -$span [expr {$vss_top - 0.49}] $span [expr {$vss_top - 0.16}]
    strap psubdiffcont [expr {0.15 - $span}] [expr {$vss_top - 0.41}] [expr {$span - 0.15}] [expr {$vss_top - 0.24}]
    strap viali [expr {0.15 - $span}] [expr {$vss_top - 0.41}] [expr {$span - 0.15}] [expr {$vss_top - 0.24}]
    strap metal1 -$span [expr {$vss_top - 0.65}] $span $vss_top
    lassign [dict get $strap vss] x
    mirror_riser $x $vss_y
    mirror_via via3 $x $vss_y
    dict lappend reach vss $vss_y
    set sink [expr {abs([lindex [dict get $strap gp] 0]) - 2.4}]
    strap metal3 [expr {-$sink - 0.2}] [expr {$vbshift_y - 0.2}] [expr {$sink + 0.2}] [expr {$vbshift_y + 0.2}]

    # straps
    dict for {net ys} $reach {
        lassign [dict get $strap $net] x width
        set ys [lsort -real $ys]
        strap metal4 [expr {$x - $width / 2}] [expr {[lindex $ys 0] - 0.3}] \
            [expr {$x + $width / 2}] [expr {[lindex $ys end] + 0.3}]
    }

    # VDD
    # The straps also feed a tap row under the array, since the bottom units are otherwise
    # more than 15 um from an n tap.
    strap nsubdiff [expr {-$edge + 0.1}] -0.9 [expr {$edge - 0.1}] -0.5
    strap locali [expr {-$edge + 0.1}] -0.865 [expr {$edge - 0.1}] -0.535
    strap nsubdiffcont [expr {-$edge + 0.25}] -0.785 [expr {$edge - 0.25}] -0.615
    strap viali [expr {-$edge + 0.25}] -0.785 [expr {$edge - 0.25}] -0.615
    strap metal1 [expr {-$edge + 0.1}] -0.95 [expr {$edge - 0.1}] -0.45
    foreach column {-16 -12 -8 -4 4 8 12 16} {
        set x [expr {$column * $pitch}]
        for {set row 0} {$row < [llength $rows] + 2} {incr row} {
            mirror_via via3 $x [expr {$row * $height + $supply}]
        }
        mirror_via via1 $x -0.7
        mirror_via via2 $x -0.7
        mirror_via via3 $x -0.7
        strap metal3 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] -0.4
        strap metal4 [expr {$x - 0.6}] -1.0 [expr {$x + 0.6}] [expr {$top - $height + $supply + 0.4}]
    }

    # PINS
    pin vss metal1 -1.0 [expr {$vss_top - 0.65}] 1.0 $vss_top
    pin vbshift metal3 -1.0 [expr {$vbshift_y - 0.2}] 1.0 [expr {$vbshift_y + 0.2}]
    set x [expr {4 * $pitch}]
    pin vdd metal4 [expr {$x - 0.6}] [expr {$top - 2.0}] [expr {$x + 0.6}] [expr {$top - 1.0}]
    foreach net {dp dn outp outn} {
        lassign [dict get $strap $net] x width
        pin $net metal4 [expr {$x - $width / 2}] [expr {$top / 2 - 0.5}] [expr {$x + $width / 2}] [expr {$top / 2 + 0.5}]
    }

    write_cell mirror
}

# CMFB
# M5 sinks on the west with their degeneration between them and the axis, the DDA's input quad
# in the middle with a tail above and below it, its load mirror east of the quad and the
# compensation MIM on the east edge. The p side (M5p, drain outp) lies north of y = 0 and the n
# side is its mirror image; only the quad's crossing lines differ between the halves.

# A stack of vias at (x, y) from one metal to another, each metal a 0.5 um pad
proc cmfb_stack {x y from to} {
    set halves {1 0.13 2 0.14 3 0.16}
    for {set level $from} {$level <= $to} {incr level} {
        strap metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [dict get $halves $level]
        strap via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A shape and its mirror image about the axis
proc cmfb_mirror {layer x1 y1 x2 y2} {
    strap $layer $x1 $y1 $x2 $y2
    strap $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc cmfb_place {cell x y orientation} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

# A MOS whose gate contacts are joined by a row along each end of the fingers and a bar over
# the ring's left side. Strips of parity upper go to a metal2 band along the top of the fingers
# and the others to one along the bottom. With tie, the ring's right side is contacted and
# joined to the band of the even strips, which hold the source.
proc cmfb_mos {cell generator width length fingers upper band tie} {
    load $cell -silent
    set finger [expr {double($width) / $fingers}]
    set overrides [list w $finger l $length nf $fingers]
    if {$tie} {
        lappend overrides viagr 100
    }
    device $generator $overrides
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    property FIXED_BBOX ""
    set ring_x [expr {($x2 - $x1) / 2.0 / [um 1]}]
    set ring_y [expr {($y2 - $y1) / 2.0 / [um 1]}]
    set pitch [finger_pitch $length]
    set half [expr {$finger / 2.0}]
    set first [expr {-$fingers * $pitch / 2.0}]
    set last [expr {-$first}]

    # gate rows and bar
    set row_end [expr {$last - $pitch / 2.0 + max(0.145, $length / 2.0 - 0.02)}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {$half + 0.16}] $row_end [expr {$half + 0.435}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {-$half - 0.435}] $row_end [expr {-$half - 0.16}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {-$half - 0.435}] [expr {-$ring_x + 0.2}] [expr {$half + 0.435}]

    # strips to bands
    mos_bands $fingers $pitch $half $band $upper

    # ring to the source band
    if {$tie} {
        if {$upper} {
            set y1 [expr {-$half}]
        } else {
            set y1 [expr {$half - $band}]
        }
        set y2 [expr {$y1 + $band}]
        strap metal2 $last $y1 [expr {$ring_x + 0.16}] $y2
        strap metal1 [expr {$ring_x - 0.16}] $y1 [expr {$ring_x + 0.16}] $y2
        strap via1 [expr {$ring_x - 0.13}] [expr {$y1 + 0.05}] [expr {$ring_x + 0.13}] [expr {$y2 - 0.05}]
    }
    return [dict create ring_x $ring_x ring_y $ring_y half $half first $first last $last]
}

# Straight res_high_po with its ring contacted along the bottom. Returns the ring's half height
# and the half length of the body.
proc cmfb_resistor {cell width length} {
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    part $cell $generator [list l $length viagb 100]
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    property FIXED_BBOX ""
    return [list [expr {($y2 - $y1) / 2.0 / [um 1]}] [expr {$length / 2.0}]]
}

# Compensation units in one column, centred on the axis. The generator joins the top plates on
# metal4 and the bottom plates through the metal4 strip on its east side. A metal3 tab leaves
# the lowest bottom plate to the west and runs down to tab_y, and a metal4 tab runs from the
# lowest top plate down to bottom; both follow the unit size.
proc cmfb_compensation {side units tab_y bottom} {
    load cmfb_compensation -silent
    device sky130_fd_pr__cap_mim_m3_1 [list w $side l $side nx 1 ny $units]
    property FIXED_BBOX ""
    set plate_x [expr {$side / 2.0 + 0.93}]
    set top_y [expr {$units * ($side + 1.6) / 2.0}]
    set lowest [expr {($side + 1.6) / 2.0 - $top_y}]
    strap metal3 [expr {-$plate_x - 1.0}] [expr {min($tab_y, $lowest) - 0.3}] -$plate_x [expr {max($tab_y, $lowest) + 0.3}]
    strap metal4 [expr {-$plate_x + 2.0}] $bottom [expr {-$plate_x + 4.0}] [expr {1.8 - $top_y}]
    return [list $plate_x $top_y]
}

proc draw_cmfb {} {
    # DEVICE SIZES
    set input_width 40          ;# xma1 xma2 xmb1 xmb2
    set input_length 0.15
    set input_fingers 4
    set tail_width 35           ;# xmta xmtb
    set tail_length 0.5
    set tail_fingers 7
    set load_width 10           ;# xml1 xml2
    set load_length 1
    set sink_width 400          ;# xm5p xm5n
    set sink_length 0.25
    set sink_fingers 40
    set degeneration_width 5.73 ;# xr5p xr5n, 100 ohm
    set degeneration_length 0.51
    set compensation_side 30    ;# xccomp
    set compensation_units 2

    # FLOORPLAN
    set quad_x 2.7              ;# centres of the quad's columns and rows
    set quad_y 7.0
    set tail_y 18.2
    set load_x 6.9
    set sink_x -20.0
    set west -33.0
    set south -33.2
    set axis_gap 1.7            ;# from the axis to the degeneration rings
    set vss_tab_y -24.0

    # CHILD CELLS
    set input [cmfb_mos cmfb_input sky130_fd_pr__pfet_01v8 $input_width $input_length $input_fingers 1 2.0 1]
    set tail [cmfb_mos cmfb_tail sky130_fd_pr__pfet_01v8 $tail_width $tail_length $tail_fingers 0 1.5 1]
    set mirror [cmfb_mos cmfb_load sky130_fd_pr__nfet_01v8 $load_width $load_length 1 1 2.0 1]
    set sink [cmfb_mos cmfb_sink sky130_fd_pr__nfet_01v8 $sink_width $sink_length $sink_fingers 1 2.0 0]
    lassign [cmfb_resistor cmfb_degeneration $degeneration_width $degeneration_length] resistor_ring body
    lassign [cmfb_compensation $compensation_side $compensation_units $vss_tab_y $south] plate_x plate_top

    # PLACEMENT
    # quad a1 b1 / b2 a2: each device in its own well, gate bar on the outer side, sources
    # facing the axis and drains away from it
    set resistor_y [expr {$axis_gap + $resistor_ring}]
    set sink_y [expr {$resistor_y + $resistor_ring + 0.6 + [dict get $sink ring_y]}]
    set cap_x [expr {10.67 + $plate_x}]
    load cmfb -silent
    foreach {cell x y orientation} [list \
            cmfb_input -$quad_x $quad_y 0 cmfb_input $quad_x $quad_y h \
            cmfb_input -$quad_x -$quad_y v cmfb_input $quad_x -$quad_y 180 \
            cmfb_tail 0 $tail_y 0 cmfb_tail 0 -$tail_y v \
            cmfb_load $load_x $quad_y 0 cmfb_load $load_x -$quad_y v \
            cmfb_sink $sink_x $sink_y 0 cmfb_sink $sink_x -$sink_y v \
            cmfb_degeneration $sink_x $resistor_y 0 cmfb_degeneration $sink_x -$resistor_y v \
            cmfb_compensation $cap_x 0 0] {
        cmfb_place $cell $x $y $orientation
    }

    # QUAD BANDS
    set input_half [dict get $input half]
    set input_ring [dict get $input ring_x]
    set input_reach [expr {[dict get $input last] + 0.16}]
    set bar_x [expr {$quad_x + $input_ring}]
    set drain_low [expr {$quad_y + $input_half - 2.0}]
    set drain_high [expr {$quad_y + $input_half}]
    set load_reach [expr {$load_x + [dict get $mirror last] + 0.16}]
    set ya_y [expr {($drain_low + $drain_high) / 2}]
    strap metal2 [expr {-$quad_x - $input_reach}] $drain_low $load_reach $drain_high
    strap metal2 -5.25 -$drain_high 9.25 -$drain_low
    set source_y [expr {$quad_y - $input_half + 1.0}]

    # TAIL NODES
    # ta runs on metal3 from the a1 band to the a2 band and the upper tail, tb on metal2 from
    # the b1 band to the b2 band and on metal3 down to the lower tail
    set tail_half [dict get $tail half]
    set tail_drain [expr {$tail_y - $tail_half + 0.75}]
    cmfb_stack -1.3 $source_y 2 3
    cmfb_stack 1.3 -$source_y 2 3
    cmfb_stack -1.3 $tail_drain 2 3
    strap metal3 -1.55 -3.25 -1.05 $tail_drain
    strap metal3 -1.55 -3.25 1.55 -2.75
    strap metal2 1.05 -0.25 1.55 [expr {$source_y - 0.5}]
    strap metal2 -1.55 -0.25 1.55 0.25
    strap metal2 -1.55 [expr {0.5 - $source_y}] -1.05 0.25
    cmfb_stack -2.2 -$source_y 2 3
    cmfb_stack -2.2 -$tail_drain 2 3
    strap metal3 -2.45 -$tail_drain -1.95 -$source_y

    # TAIL GATES AND SUPPLY
    set tail_ring [dict get $tail ring_x]
    set tail_source [expr {$tail_y + $tail_half - 0.75}]
    foreach side {1 -1} {
        cmfb_stack -$tail_ring [expr {$side * $tail_y}] 1 3
        cmfb_stack 5.1 [expr {$side * $tail_source}] 2 4
    }
    strap metal3 [expr {-$tail_ring - 0.25}] $south [expr {-$tail_ring + 0.25}] $tail_y
    cmfb_mirror metal2 [expr {$tail_ring + 0.16}] [expr {$tail_source - 0.75}] 5.35 [expr {$tail_source + 0.75}]
    strap metal4 4.85 $south 5.35 $tail_source

    # LOAD MIRROR
    # the diode's gate meets ya on its band, and a metal3 line takes ya down to the other gate
    set load_bar [expr {$load_x - [dict get $mirror ring_x]}]
    set load_tie [expr {$load_x + [dict get $mirror ring_x]}]
    cmfb_stack $load_bar $ya_y 1 3
    cmfb_stack $load_bar -$quad_y 1 3
    strap metal3 [expr {$load_bar - 0.25}] -$quad_y [expr {$load_bar + 0.25}] $ya_y
    strap metal2 [expr {$load_x - 0.25}] [expr {1.0 - $source_y}] [expr {$load_x + 0.25}] [expr {$source_y - 1.0}]

    # SINKS AND DEGENERATION
    set sink_half [dict get $sink half]
    set sink_ring [dict get $sink ring_x]
    set sink_band [expr {$sink_y - $sink_half}]
    set head [expr {$resistor_y + $body - 0.025}]
    set reach [expr {$sink_x + [dict get $sink last] + 0.16}]
    cmfb_mirror metal2 [expr {$sink_x - 2.7}] [expr {$head + 0.15}] [expr {$sink_x + 2.7}] [expr {$sink_band + 0.1}]
    cmfb_mirror via1 [expr {$sink_x - 2.5}] [expr {$head + 0.3}] [expr {$sink_x + 2.5}] [expr {$head + 1.9}]
    foreach x [list [expr {$sink_x - 3.2}] [expr {$sink_x + 3.2}]] {
        cmfb_mirror locali [expr {$x - 0.2}] [expr {$resistor_y + $resistor_ring - 0.085}] \
            [expr {$x + 0.2}] [expr {$sink_y - [dict get $sink ring_y] + 0.085}]
    }

    # VSS
    # The degeneration feet and rings meet on metal1 across the axis; from there vss runs on
    # metal3 to the south edge and on metal2 east to the load mirror and the MIM's bottom plates.
    set foot [expr {$resistor_y - $body + 0.025}]
    strap metal1 [expr {$sink_x - 2.845}] -$foot [expr {$sink_x + 2.845}] $foot
    cmfb_stack $sink_x -3.5 1 3
    strap metal3 [expr {$sink_x - 0.25}] $south [expr {$sink_x + 0.25}] -3.5
    cmfb_stack $sink_x $vss_tab_y 2 3
    set tab_x [expr {$cap_x - $plate_x - 0.77}]
    strap metal2 $sink_x [expr {$vss_tab_y - 0.3}] $tab_x [expr {$vss_tab_y + 0.3}]
    cmfb_stack $tab_x $vss_tab_y 2 3
    strap metal1 [expr {$load_tie - 0.25}] [expr {$vss_tab_y - 0.25}] [expr {$load_tie + 0.25}] \
        [expr {-$quad_y - [dict get $mirror half]}]
    cmfb_stack $load_tie $vss_tab_y 1 2

    # VCMGATE AND VCMFB
    set gate_x [expr {$sink_x - $sink_ring}]
    foreach side {1 -1} {
        cmfb_stack $gate_x [expr {$side * $sink_y}] 1 2
    }
    strap metal2 [expr {$gate_x - 0.25}] -$sink_y [expr {$gate_x + 0.25}] $sink_y
    cmfb_stack $gate_x 1.0 2 3
    strap metal3 $west 0.7 $gate_x 1.3
    strap metal2 -5.25 -1.25 -4.75 -$drain_low
    strap metal2 [expr {$gate_x + 0.52}] -1.25 -4.75 -0.75
    cmfb_stack [expr {$gate_x + 0.77}] -1.0 2 3
    strap metal3 $west -1.3 [expr {$gate_x + 0.77}] -0.7
    cmfb_stack 9.0 -$ya_y 2 3
    strap metal3 8.75 [expr {$south + 0.3}] 9.25 -$ya_y
    cmfb_stack 9.0 [expr {$south + 0.3}] 3 4
    strap metal4 8.75 $south [expr {$cap_x - $plate_x + 4.0}] [expr {$south + 0.6}]

    # OUTPUTS
    # outp reaches a1 on metal2; outn climbs to b1 on metal3 and crosses the quad on metal4
    set out_y [expr {$sink_y + $sink_half - 1.0}]
    cmfb_mirror metal2 $reach [expr {$out_y - 1.0}] -6.75 [expr {$out_y + 1.0}]
    strap metal2 -7.25 7.5 -6.75 [expr {$out_y + 1.0}]
    strap metal2 -7.25 7.5 [expr {-$bar_x + 0.25}] 8.5
    cmfb_stack -$bar_x 8.0 1 2
    strap metal2 -6.75 [expr {-$out_y - 1.0}] -6.15 [expr {1.0 - $out_y}]
    cmfb_stack -6.4 -$out_y 2 3
    strap metal3 -6.65 -$out_y -6.15 6.0
    cmfb_stack -6.4 6.0 3 4
    strap metal4 -6.65 5.75 $bar_x 6.25
    cmfb_stack $bar_x 6.0 1 4
    set pad_x [expr {$sink_x - [dict get $sink last] + 0.36}]
    foreach side {1 -1} {
        cmfb_stack $pad_x [expr {$side * $out_y}] 2 3
    }
    cmfb_mirror metal3 $west [expr {$out_y - 0.3}] $pad_x [expr {$out_y + 0.3}]

    # DIODE NODES
    # Both lines step off the sinks at the west edge. dn comes down to the top of b2's bar and
    # dp runs below it across the lower row to a2, so that the two never cross.
    set jog [expr {$west + 0.5}]
    strap metal4 $west 9.25 [expr {$jog + 0.25}] 9.75
    strap metal4 [expr {$jog - 0.25}] 2.75 [expr {$jog + 0.25}] 9.75
    strap metal4 [expr {$jog - 0.25}] 2.75 -9.75 3.25
    strap metal4 -10.25 -2.25 -9.75 3.25
    strap metal4 -10.25 -2.25 -$bar_x -1.75
    cmfb_stack -$bar_x -2.0 1 4
    strap metal4 $west -9.75 [expr {$jog + 0.25}] -9.25
    strap metal4 [expr {$jog - 0.25}] -9.75 [expr {$jog + 0.25}] [expr {0.25 - $quad_y}]
    strap metal4 [expr {$jog - 0.25}] [expr {-0.25 - $quad_y}] $bar_x [expr {0.25 - $quad_y}]
    cmfb_stack $bar_x -$quad_y 1 4

    # PINS
    pin outp metal3 $west [expr {$out_y - 0.3}] [expr {$west + 1.0}] [expr {$out_y + 0.3}]
    pin outn metal3 $west [expr {-$out_y - 0.3}] [expr {$west + 1.0}] [expr {-$out_y + 0.3}]
    pin dp metal4 $west -9.75 [expr {$west + 1.0}] -9.25
    pin dn metal4 $west 9.25 [expr {$west + 1.0}] 9.75
    pin vcmgate metal3 $west 0.7 [expr {$west + 1.0}] 1.3
    pin vcmfb metal3 $west -1.3 [expr {$west + 1.0}] -0.7
    pin vss metal3 [expr {$sink_x - 0.25}] $south [expr {$sink_x + 0.25}] [expr {$south + 1.0}]
    pin vbtail metal3 [expr {-$tail_ring - 0.25}] $south [expr {-$tail_ring + 0.25}] [expr {$south + 1.0}]
    pin vdd metal4 4.85 $south 5.35 [expr {$south + 1.0}]
    write_cell cmfb
}

# BIAS
# The decoupling capacitors stand along the south side, each under its own line. Above them lie,
# from the south, the resistors laid along x, a vss rail on metal1, the nfet replicas, a channel of
# metal3 tracks, and the row of pfet copies of vbtail under the vdd rail. Each line leaves north on
# a metal4 strap that starts at its capacitor's top plates.

# An nfet or pfet in its guard ring. Strips of parity upper are strapped on metal2 along the top of
# the fingers and the others along the bottom, every gate contact is tied to a metal1 bar over the
# ring's left side with a metal2 pad at its middle, and the ring is brought up to metal1 on the
# side that faces its supply rail.
proc bias_mos {cell generator width length fingers upper} {
    load $cell -silent
    set finger [expr {double($width) / $fingers}]
    set tie [expr {[string match *pfet* $generator] ? "viagt" : "viagb"}]
    device $generator [list w $finger l $length nf $fingers $tie 100]
    lassign [cg_pair_ring] ring_x ring_y
    # a single finger is not stretched to the generator's minimum effective length
    set pitch [expr {$fingers == 1 ? $length + 0.29 : [finger_pitch $length]}]
    set half [expr {$finger / 2.0}]
    set first [expr {-$fingers * $pitch / 2.0}]
    set last [expr {-$first}]
    set strap_height 1.0

    # gate rows, bar and pad
    set row_end [expr {$last - $pitch / 2.0 + 0.145}]
    set row [expr {$half + 0.435}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {$half + 0.16}] $row_end $row
    strap metal1 [expr {-$ring_x - 0.2}] -$row $row_end [expr {-$half - 0.16}]
    strap metal1 [expr {-$ring_x - 0.2}] -$row [expr {-$ring_x + 0.2}] $row
    mirror_via via1 -$ring_x 0

    # strips to straps
    mos_bands $fingers $pitch $half $strap_height $upper
    return [dict create ring_x $ring_x ring_y $ring_y half $half last $last strap $strap_height]
}

# A straight res_high_po with a metal2 pad on its top head and, unless tied, on its bottom head.
# A tied resistor's bottom head is joined to its ring, which carries vss. Returns the ring's half
# sizes and the distance from the centre to a pad's middle.
proc bias_res {cell width length tied} {
    load $cell -silent
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    device $generator [list l $length viagb 100]
    lassign [cg_pair_ring] ring_x ring_y
    set body [expr {$length / 2.0 - 0.08}]
    set via [expr {max(0.13, $width / 2.0 - 0.2)}]
    set pad [expr {max(0.2, $width / 2.0)}]
    set sides [expr {$tied ? {1} : {1 -1}}]
    foreach side $sides {
        foreach {layer x near far} [list metal1 [expr {$via + 0.03}] 0.15 2.0 via1 $via 0.2 1.95 metal2 $pad 0.15 2.0] {
            set y1 [expr {$side * ($body + $near)}]
            set y2 [expr {$side * ($body + $far)}]
            strap $layer -$x [expr {min($y1, $y2)}] $x [expr {max($y1, $y2)}]
        }
    }
    if {$tied} {
        strap metal1 -$ring_x [expr {-$ring_y - 0.115}] $ring_x [expr {-$body - 0.025}]
    }
    return [list $ring_x $ring_y [expr {$body + 1.075}]]
}

# Square MIM units in columns and rows, as the cs_pair's Cc. Returns the half width of the bottom
# plates and the height of the top plates over the centre.
proc bias_cap {cell side columns rows} {
    lassign [mim_array $cell $side $columns $rows] plate_x plate_y top
    return [list $plate_x $top]
}

# A metal2 riser at x from y1 to the track of net, with its via2; the track's reach is kept
proc bias_riser {x y1 net} {
    global bias_tracks bias_reach
    set y [dict get $bias_tracks $net]
    strap metal2 [expr {$x - 0.15}] [expr {min($y1, $y) - 0.2}] [expr {$x + 0.15}] [expr {max($y1, $y) + 0.2}]
    mirror_via via2 $x $y
    dict lappend bias_reach $net $x
}

# A resistor of the bias cell along x with its top head to the east; a tied one's ring end meets
# the vss rail. Returns the distance from its centre to a head.
proc bias_resistor {cell x resistors resistor_y rail_y} {
    lassign [dict get $resistors $cell] ring_x ring_y head
    getcell $cell 90 child 0 0 parent [um $x] [um $resistor_y]
    set foot [expr {$x - $ring_y}]
    strap metal1 [expr {$foot - 0.115}] $resistor_y [expr {$foot + 0.115}] [expr {$rail_y + 0.5}]
    return $head
}

# An nfet of the bias cell with its ring on the vss rail below, and its lower strap run out to the
# right of the ring, whence it drops to a resistor or rises to a track. Returns the x of the gate
# pad and of that exit, and the bottom of the upper and lower straps.
proc bias_nfet {cell x parts nfet_y rail_y} {
    set sizes [dict get $parts $cell]
    dict with sizes {}
    place $cell $x $nfet_y
    set ring_bottom [expr {$nfet_y - $ring_y}]
    strap metal1 [expr {$x - 0.25}] [expr {$rail_y + 0.5}] [expr {$x + 0.25}] [expr {$ring_bottom + 0.1}]
    set exit [expr {$x + $ring_x + 0.6}]
    strap metal2 [expr {$x + $last}] [expr {$nfet_y - $half}] [expr {$exit + 0.15}] [expr {$nfet_y - $half + $strap}]
    return [dict create gate [expr {$x - $ring_x}] exit $exit upper [expr {$nfet_y + $half - $strap}] \
        lower [expr {$nfet_y - $half}]]
}

proc draw_bias {} {
    global bias_tracks bias_reach

    # DEVICE SIZES
    set mn_length 0.25      ;# sink replica xmref and PMOS reference xmn2
    set mref_width 14
    set mn2_width 20
    set mc_width 4.74       ;# CG replicas xmrc and xm1d
    set mc_length 0.15
    set mcs_width 27.3      ;# CS replica xm2r
    set mcs_fingers 3
    set mcas_width 15.79    ;# cascode replicas xm2cr and xmcd
    set mst_width 10        ;# start-up xmst
    set mst_length 0.15
    set mcs_length 0.15
    set msh_width 10        ;# shift replica xmshd
    set msh_length 0.5
    set mp_width 70         ;# vbtail copies xmpd .. xmpca, and their dummies
    set mp_length 0.5
    set mp_fingers 7
    set rs_width 1.41       ;# degenerations
    set rs_length 12.2      ;# xrref and xrn2
    set rcg_length 19.3
    set rca_length 9.8
    set rsh_length 4.4
    set rfs_width 0.35      ;# sink gate filter xrfs
    set rfs_length 10
    set c70_side 24.6       ;# xccg, xccs and xcca, eight units each
    set cfs_side 24.9       ;# xcfs, four units
    set csh_side 30         ;# xcsh, one unit

    # FLOOR PLAN
    set cap_top 54.0
    set resistor_y 57.5
    set rail_y 59.5
    set nfet_y 67.0
    set pfet_y 88.1
    set vdd_y 94.8
    set top 97.0
    set bias_tracks [dict create iref 74 rb 75 vbcg 76 vbtail 77 vbcs 78 csr 79 vbcas 80 vbshift 81]
    set bias_reach [dict create]

    # PARTS
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set parts [dict create]
    dict set parts bias_cg_replica [bias_mos bias_cg_replica $nfet $mc_width $mc_length 1 0]
    dict set parts bias_start [bias_mos bias_start $pfet $mst_width $mst_length 2 1]
    dict set parts bias_sink_replica [bias_mos bias_sink_replica $nfet $mref_width $mn_length 2 1]
    dict set parts bias_tail_reference [bias_mos bias_tail_reference $nfet $mn2_width $mn_length 2 1]
    dict set parts bias_cs_replica [bias_mos bias_cs_replica $nfet $mcs_width $mcs_length $mcs_fingers 1]
    dict set parts bias_cascode_replica [bias_mos bias_cascode_replica $nfet $mcas_width $mcs_length 2 1]
    dict set parts bias_shift_replica [bias_mos bias_shift_replica $nfet $msh_width $msh_length 1 0]
    dict set parts bias_copy [bias_mos bias_copy $pfet $mp_width $mp_length $mp_fingers 1]
    set resistors [dict create]
    dict set resistors bias_degeneration [bias_res bias_degeneration $rs_width $rs_length 1]
    dict set resistors bias_cg_degeneration [bias_res bias_cg_degeneration $rs_width $rcg_length 1]
    dict set resistors bias_cascode_degeneration [bias_res bias_cascode_degeneration $rs_width $rca_length 1]
    dict set resistors bias_shift_degeneration [bias_res bias_shift_degeneration $rs_width $rsh_length 1]
    dict set resistors bias_filter [bias_res bias_filter $rfs_width $rfs_length 0]
    set caps [dict create]
    dict set caps bias_line_cap [bias_cap bias_line_cap $c70_side 4 2]
    dict set caps bias_sink_cap [bias_cap bias_sink_cap $cfs_side 2 2]
    dict set caps bias_shift_cap [bias_cap bias_shift_cap $csh_side 1 1]

    load bias -silent

    # CAPACITORS
    # west to east: xcfs, xccg, xccs, xcca, xcsh; the gaps carry iref south and vss north
    set x 1.0
    set gaps {}
    foreach {cell gap} {bias_sink_cap 6.0 bias_line_cap 6.0 bias_line_cap 3.0 bias_line_cap 3.0 bias_shift_cap 0} {
        lassign [dict get $caps $cell] plate_x height
        set centre [expr {$x + $plate_x}]
        place $cell $centre [expr {$cap_top - $height}]
        set x [expr {$centre + $plate_x + $gap}]
        lappend gaps [expr {$centre + $plate_x + $gap / 2.0}]
    }
    set east [expr {$x + 1.0}]
    strap metal3 1.0 [expr {$cap_top + 1.0}] [expr {$east - 1.0}] [expr {$cap_top + 1.7}]

    # VSS RAIL
    strap metal1 0 $rail_y $east [expr {$rail_y + 1.0}]
    set rail_middle [expr {$rail_y + 0.5}]
    foreach x [list [expr {[lindex $gaps 0] + 5.8}] [lindex $gaps 1] [lindex $gaps 2] [lindex $gaps 3]] {
        strap metal3 [expr {$x - 0.3}] [expr {$cap_top + 1.0}] [expr {$x + 0.3}] [expr {$rail_middle + 0.25}]
        mirror_riser $x $rail_middle
    }

    # REFERENCE
    # sink replica and PMOS reference side by side on equal degenerations, the CG replica beside
    set rs_head [lindex [dict get $resistors bias_degeneration] 2]
    set filter_head [lindex [dict get $resistors bias_filter] 2]
    set filter_x 9.0
    bias_resistor bias_filter $filter_x $resistors $resistor_y $rail_y
    foreach {cell x net gate drain} {bias_cg_replica 25.0 rb vbcg iref bias_sink_replica 33.4 rr iref rb \
            bias_tail_reference 53.4 rn2 iref vbtail} {
        set ends [bias_nfet $cell $x $parts $nfet_y $rail_y]
        bias_riser [dict get $ends gate] $nfet_y $gate
        bias_riser $x [dict get $ends upper] $drain
        set exit [dict get $ends exit]
        if {$net eq "rb"} {
            bias_riser $exit [dict get $ends lower] rb
        } else {
            bias_resistor bias_degeneration [expr {$exit - $rs_head}] $resistors $resistor_y $rail_y
            strap metal2 [expr {$exit - 0.15}] $resistor_y [expr {$exit + 0.15}] [expr {[dict get $ends lower] + 0.5}]
        }
    }

    # filter heads: iref up to its track, vbsink to its strap
    bias_riser [expr {$filter_x - $filter_head}] $resistor_y iref
    set sink_x [expr {$filter_x + $filter_head}]
    mirror_via via2 $sink_x $resistor_y
    mirror_via via3 $sink_x $resistor_y
    strap metal3 [expr {$sink_x - 0.3}] [expr {$resistor_y - 0.3}] [expr {$sink_x + 0.3}] [expr {$resistor_y + 0.3}]

    # REPLICAS
    # CG, cascode and shift replicas, each on its own degeneration
    foreach {cell resistor x net} {bias_cg_replica bias_cg_degeneration 100.0 vbcg \
            bias_cascode_replica bias_cascode_degeneration 330.0 vbcas \
            bias_shift_replica bias_shift_degeneration 410.0 vbshift} {
        set ends [bias_nfet $cell $x $parts $nfet_y $rail_y]
        bias_riser [dict get $ends gate] $nfet_y $net
        bias_riser $x [dict get $ends upper] $net
        set exit [dict get $ends exit]
        set head [lindex [dict get $resistors $resistor] 2]
        bias_resistor $resistor [expr {$exit - $head}] $resistors $resistor_y $rail_y
        strap metal2 [expr {$exit - 0.15}] $resistor_y [expr {$exit + 0.15}] [expr {[dict get $ends lower] + 0.5}]
    }

    # CS replica beside its cascode replica
    set ends [bias_nfet bias_cascode_replica 200.0 $parts $nfet_y $rail_y]
    bias_riser [dict get $ends gate] $nfet_y vbcas
    bias_riser 200.0 [dict get $ends upper] vbcs
    bias_riser [dict get $ends exit] [dict get $ends lower] csr
    set ends [bias_nfet bias_cs_replica 207.0 $parts $nfet_y $rail_y]
    bias_riser [dict get $ends gate] $nfet_y vbcs
    bias_riser 207.0 [dict get $ends upper] csr
    strap metal2 206.85 $rail_middle 207.15 [expr {[dict get $ends lower] + 0.5}]
    mirror_via via1 207.0 $rail_middle

    # PFET ROW
    # Dummies at both ends; the reference xmpd in the middle. Drains and gates drop to their
    # tracks, sources and rings rise to the vdd rail.
    set copy [dict get $parts bias_copy]
    set pitch 8.0
    set row_x 244.0
    set ring_x [dict get $copy ring_x]
    set ring_y [dict get $copy ring_y]
    set half [dict get $copy half]
    set strap_height [dict get $copy strap]
    set row_west [expr {$row_x - 3.6}]
    set start_x [expr {$row_x + 7 * $pitch}]
    set row_east [expr {$start_x + 3.6}]
    set rail_east [expr {$start_x + $ring_x + 1.0}]
    # one well over the generators' own, which stand 3.6 um and 6.095 um from each centre
    strap nwell $row_west [expr {$pfet_y - 6.095}] $row_east [expr {$pfet_y + 6.095}]
    strap metal1 $row_west $vdd_y $rail_east [expr {$vdd_y + 1.0}]
    strap metal2 $row_west $vdd_y $rail_east [expr {$vdd_y + 1.0}]
    set vdd_middle [expr {$vdd_y + 0.5}]
    set index 0
    foreach drain {vdd vbcg vbcs vbtail vbcas vbshift vdd} {
        set x [expr {$row_x + $index * $pitch}]
        place bias_copy $x $pfet_y
        strap metal1 [expr {$x - 0.3}] [expr {$pfet_y + $ring_y - 0.1}] [expr {$x + 0.3}] [expr {$vdd_y + 0.5}]
        mirror_via via1 [expr {$x + 2.0}] $vdd_middle
        strap metal2 [expr {$x - 0.15}] [expr {$pfet_y + $half - $strap_height}] [expr {$x + 0.15}] $vdd_middle
        set gate [expr {$x - $ring_x}]
        set lower [expr {$pfet_y - $half}]
        if {$drain eq "vdd"} {
            set exit [expr {$x + $ring_x + 0.6}]
            strap metal2 $x $lower [expr {$exit + 0.15}] [expr {$lower + $strap_height}]
            strap metal2 [expr {$exit - 0.15}] $lower [expr {$exit + 0.15}] $vdd_middle
            strap metal2 [expr {$gate - 0.15}] $pfet_y [expr {$gate + 0.15}] $vdd_middle
        } else {
            bias_riser $gate $pfet_y vbtail
            bias_riser $x [expr {$lower + $strap_height}] $drain
        }
        incr index
    }

    # start-up pfet east of the row: its ring on the rail, its source band (the middle strip)
    # out past the drain band to iref, its drain to rb and its gate to vbcg
    set start [dict get $parts bias_start]
    place bias_start $start_x $pfet_y
    set start_ring [dict get $start ring_y]
    set start_half [dict get $start half]
    set start_last [dict get $start last]
    set start_strap [dict get $start strap]
    strap metal1 [expr {$start_x - 0.3}] [expr {$pfet_y + $start_ring - 0.1}] [expr {$start_x + 0.3}] [expr {$vdd_y + 0.5}]
    set source_x [expr {$start_x + $start_last + 0.8}]
    strap metal2 [expr {$start_x + $start_last}] [expr {$pfet_y + $start_half - $start_strap}] \
        [expr {$source_x + 0.15}] [expr {$pfet_y + $start_half}]
    bias_riser $source_x [expr {$pfet_y + $start_half - 0.5}] iref
    bias_riser $start_x [expr {$pfet_y - $start_half + $start_strap}] rb
    bias_riser [expr {$start_x - [dict get $start ring_x]}] $pfet_y vbcg

    # LINES
    # Each line is a metal4 strap from its capacitor's bar, or from its track, to the north edge.
    foreach {net x} {vbcg 110.0 vbcs 230.0 vbcas 345.0 vbshift 425.0 vbtail 385.0} {
        mirror_via via3 $x [dict get $bias_tracks $net]
        dict lappend bias_reach $net $x
    }
    foreach {net x bottom} [list vbsink $sink_x [expr {$cap_top + 0.6}] vbcg 110.0 [expr {$cap_top + 0.6}] \
            vbcs 230.0 [expr {$cap_top + 0.6}] vbcas 345.0 [expr {$cap_top + 0.6}] \
            vbshift 425.0 [expr {$cap_top + 0.6}] vbtail 385.0 [expr {[dict get $bias_tracks vbtail] - 0.3}]] {
        strap metal4 [expr {$x - 1.5}] $bottom [expr {$x + 1.5}] $top
        pin $net metal4 [expr {$x - 1.5}] [expr {$top - 1.0}] [expr {$x + 1.5}] $top
    }

    # iref comes in from the south edge through the first gap
    set x [lindex $gaps 0]
    set y [dict get $bias_tracks iref]
    mirror_via via3 $x $y
    dict lappend bias_reach iref $x
    strap metal4 [expr {$x - 1.5}] 0 [expr {$x + 1.5}] [expr {$y + 0.3}]
    pin iref metal4 [expr {$x - 1.5}] 0 [expr {$x + 1.5}] 1.0

    # vss from the bottom plates through the second gap, vdd from its rail
    set x [lindex $gaps 1]
    mirror_via via3 $x [expr {$cap_top + 1.35}]
    strap metal4 [expr {$x - 2.0}] [expr {$cap_top + 1.0}] [expr {$x + 2.0}] $top
    pin vss metal4 [expr {$x - 2.0}] [expr {$top - 1.0}] [expr {$x + 2.0}] $top
    set x 268.0
    mirror_riser $x $vdd_middle
    mirror_via via3 $x $vdd_middle
    strap metal4 [expr {$x - 2.0}] $vdd_y [expr {$x + 2.0}] $top
    pin vdd metal4 [expr {$x - 2.0}] [expr {$top - 1.0}] [expr {$x + 2.0}] $top

    # TRACKS
    dict for {net xs} $bias_reach {
        set xs [lsort -real $xs]
        set y [dict get $bias_tracks $net]
        strap metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.25}]
    }

    write_cell bias
}

# MACRO
# The blocks sit in signal order from west to east about the axis y = 0, the p half to the
# south. Routes are straps at the coordinates below, and an RF net crosses another only over
# a vss patch on the metal between them.

# A child's point (x, y) in its parent under Magic's orientation names
proc macro_point {orientation x y} {
    switch -- $orientation {
        0 {return [list $x $y]}
        270 {return [list [expr {-$y}] $x]}
        90v {return [list $y $x]}
        default {error "no transform for orientation $orientation"}
    }
}

# A use of a cell with its origin at (x, y); returns its bounding box
proc macro_use {cell orientation x y id} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $id
    dict set ::uses $id [list $cell $orientation $x $y]
    return [lmap value [box values] {expr {$value / 200.0}}]
}

# A port of a placed block as {layer x1 y1 x2 y2} in the macro
proc macro_pin {id net} {
    lassign [dict get $::uses $id] cell orientation x y
    lassign [dict get $::pins $cell $net] layer x1 y1 x2 y2
    lassign [macro_point $orientation $x1 $y1] ax ay
    lassign [macro_point $orientation $x2 $y2] bx by
    return [list $layer [expr {min($ax, $bx) + $x}] [expr {min($ay, $by) + $y}] \
        [expr {max($ax, $bx) + $x}] [expr {max($ay, $by) + $y}]]
}

# Centre of a placed block's port
proc macro_centre {id net} {
    lassign [macro_pin $id $net] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Vias from metal lower to metal upper centred at (x, y), each cut region at least size wide
proc macro_stack {lower upper x y {size 0}} {
    set metals {- metal1 metal2 metal3 metal4 metal5}
    set least {- 0.26 0.28 0.32 1.18}
    for {set level $lower} {$level < $upper} {incr level} {
        set cut [expr {max($size, [lindex $least $level]) / 2}]
        foreach metal [list [lindex $metals $level] [lindex $metals $level+1]] {
            set pad [expr {$cut + ($metal eq "metal5" ? 0.22 : 0.1)}]
            strap $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        strap via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# A path of straps through points given as x y x y ..., every leg width wide
proc route {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        strap $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# A net's name on a strap of the top cell
proc name_net {net layer x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

# A port of the macro on its edge
proc edge_port {net layer x1 y1 x2 y2 index} {
    strap $layer $x1 $y1 $x2 $y2
    area $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

# Bias channel tracks between the mirror and the bias cell: vss on metal4, the rest on metal3.
# Lines reach them from above on metal2 and from the bias cell below on metal4.
set channel_top -137.5
set bias_channel {vss -139.0 vbcs -141.0 vbcas -142.5 vbsink -144.0 vbcg -145.5 vbshift -147.0
    vbtail -148.5 test -150.0 trim0 -151.5 trim1 -153.0 trim2 -154.5 trim3 -156.0}
set ring_north 145.0
set ring_south -263.0
set ring_east 594.0

# A line that reaches the bias channel from above at x on layer, drops on metal2 to its track
# and runs along it on metal3 to x2
proc channel_line {net layer x x2} {
    set y [dict get $::bias_channel $net]
    set level [string index $layer end]
    if {$level != 2} {
        macro_stack [expr {min($level, 2)}] [expr {max($level, 2)}] $x $::channel_top
    }
    route metal2 0.6 [list $x $::channel_top $x $y]
    macro_stack 2 3 $x $y
    route metal3 0.6 [list $x $y $x2 $y]
}

# A bias cell port up to its track on metal4
proc channel_rise {net} {
    lassign [macro_pin bias $net] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [dict get $::bias_channel $net]
    route metal4 1.0 [list $x $y2 $x $y]
    if {$net ne "vss"} {
        macro_stack 3 4 $x $y
    }
    return $x
}

# A static pin's line down from its track to the south edge on metal2
proc channel_port {net x index} {
    set y [dict get $::bias_channel $net]
    macro_stack 2 3 $x $y
    route metal2 0.6 [list $x $y $x [expr {$::ring_south + 1.0}]]
    edge_port $net metal2 [expr {$x - 0.5}] $::ring_south [expr {$x + 0.5}] [expr {$::ring_south + 1.0}] $index
}

proc draw_codina_lna {} {
    load codina_lna -silent

    # FLOORPLAN
    # west to east: Cc and the CS pair, channel A, the CG pair, channel B, the mirror, the load
    # and the CM loop; bias to the south under a channel of its own lines
    set west 0.0
    set cs_x 258.7
    set cg_x 280.25
    set mirror_x 353.7
    set load_x 500.0
    set cmfb_x 543.5
    set placement [list \
        cs_pair 270 $cs_x 0 cs \
        cg_pair 90v $cg_x 0 cg \
        mirror 90v $mirror_x 0 mir \
        load 0 $load_x 0 load \
        cmfb 0 $cmfb_x 0 cm \
        bias 0 148.0 -255.0 bias]
    foreach {cell orientation x y id} $placement {
        dict set ::boxes $id [macro_use $cell $orientation $x $y $id]
    }

    # the same uses with no route, which the extraction needs beside the macro
    load codina_lna_bare -silent
    foreach {cell orientation x y id} $placement {
        box 0 0 0 0
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
        identify $id
    }
    load codina_lna -silent

    # channel A and B tracks
    set vss_a 260.0          ;# vss spine, metal4
    set ground_a 263.0       ;# the CG pair's vss up to metal4
    set vbcas_a 264.5        ;# metal2
    set test_a 265.6         ;# test, metal2
    set vbcs_a 266.7         ;# metal3
    set vbsink_a 270.0       ;# metal3
    set input_a 275.0        ;# inp and inn legs, metal4
    set diode_b 325.0        ;# dp and dn legs, metal3
    set vbcg_b 330.0         ;# metal3
    set output_b 338.0       ;# outp and outn legs, metal5
    set output_y 4.5         ;# output bus over the mirror, metal5
    set input_y 40.0         ;# inp and inn over the CS pair, metal5
    set tap_y 60.0           ;# CS outputs across channel A, metal5

    # INPUTS
    # pin on metal3 under the ring, Cc's top plate on metal4, then over the CS pair on metal5
    # and into the CG sources through channel A
    foreach {net side} {inp -1 inn 1} {
        lassign [macro_pin cs $net] layer x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        edge_port $net metal3 $west [expr {$y - 1.0}] 9.0 [expr {$y + 1.0}] [expr {$side < 0 ? 1 : 2}]
        macro_stack 3 4 8.5 $y 0.6
        strap metal4 8.0 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
        macro_stack 4 5 10.0 $y
        route metal5 2.0 [list 10.0 $y 10.0 [expr {$side * $input_y}] $input_a [expr {$side * $input_y}]]
        macro_stack 4 5 $input_a [expr {$side * $input_y}]
        lassign [macro_centre cg $net] pad_x pad_y
        route metal4 1.0 [list $input_a [expr {$side * $input_y}] $input_a $pad_y $pad_x $pad_y]
        macro_stack 2 4 $pad_x $pad_y
    }

    # CS OUTPUTS
    # from the outer end of each cascode's drain track round the CG pair to the output bus
    foreach {net side} {outn -1 outp 1} {
        lassign [macro_centre cs $net] x y
        macro_stack 2 5 $x $y 1.2
        route metal5 2.0 [list $x $y $x [expr {$side * $tap_y}] $output_b [expr {$side * $tap_y}] \
            $output_b [expr {$side * $output_y}]]
        lassign [macro_centre mir $net] mirror_out_x
        route metal5 3.0 [list $output_b [expr {$side * $output_y}] [expr {$load_x + 4.0}] [expr {$side * $output_y}]]
        macro_stack 4 5 $mirror_out_x [expr {$side * $output_y}] 1.2
        lassign [macro_centre load $net] x y
        macro_stack 2 5 $x $y
        name_net $net metal5 $output_b [expr {$side * $output_y}]
    }

    # DIODE NODES
    # from the CG drains down channel B to the mirror's diode strap; where the leg crosses the
    # CS output a vss patch on metal4 parts them
    foreach {net side} {dp -1 dn 1} {
        lassign [macro_centre cg $net] pad_x pad_y
        macro_stack 2 3 $pad_x $pad_y
        lassign [macro_centre mir $net] strap_x strap_y
        route metal3 1.0 [list $pad_x $pad_y $diode_b $pad_y $diode_b $strap_y]
        macro_stack 3 5 $diode_b $strap_y
        route metal5 2.0 [list $diode_b $strap_y $strap_x $strap_y]
        macro_stack 4 5 $strap_x $strap_y
        name_net $net metal3 $diode_b [expr {$side * 20.0}]
        strap metal4 [expr {$diode_b - 2.0}] [expr {$side * $tap_y - 2.0}] [expr {$diode_b + 2.0}] [expr {$side * $tap_y + 2.0}]
    }

    # CM LOOP
    # the output bus turns out to the DDA's output pins; the diode nodes come from the mirror's
    # straps, over the mirror on metal5 and past its vdd strap on metal4
    set sense_x 497.0
    foreach {net side port} {outn -1 dn outp 1 dp} {
        lassign [macro_centre cm $net] pin_x pin_y
        route metal5 3.0 [list [expr {$load_x + 4.0}] [expr {$side * $output_y}] [expr {$sense_x + 10.0}] [expr {$side * $output_y}]]
        route metal5 2.0 [list [expr {$sense_x + 10.0}] [expr {$side * $output_y}] [expr {$sense_x + 10.0}] $pin_y]
        macro_stack 3 5 [expr {$sense_x + 10.0}] $pin_y
        route metal3 0.6 [list [expr {$sense_x + 10.0}] $pin_y $pin_x $pin_y]
    }
    foreach {net side port} {dp -1 dp dn 1 dn} {
        lassign [macro_centre mir $net] strap_x strap_y
        lassign [macro_centre cm $port] pin_x pin_y
        route metal5 2.0 [list $strap_x $strap_y 480.0 $strap_y]
        macro_stack 4 5 480.0 $strap_y
        route metal4 1.0 [list 480.0 $strap_y $sense_x $strap_y $sense_x $pin_y $pin_x $pin_y]
    }
    lassign [macro_pin cm vcmfb] - x1 y1 x2 y2
    lassign [macro_pin cm vcmgate] - gate_x1 gate_y1 gate_x2 gate_y2
    strap metal3 $x1 $y1 $x2 $gate_y2
    name_net vcmfb metal3 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    lassign [macro_centre cm vbtail] x y
    route metal3 0.6 [list $x $y $x $::channel_top]
    set vbtail_x $x
    name_net vbtail metal3 $x [expr {$y - 5.0}]
    # supplies to the east side of the ring, on metal4 under the output pins' route
    lassign [macro_centre cm vss] x y
    route metal3 0.6 [list $x $y $x -60.0]
    macro_stack 3 4 $x -60.0 0.4
    route metal4 1.0 [list $x -60.0 [expr {$::ring_east - 4.0}] -60.0]
    lassign [macro_centre cm vdd] x y
    route metal4 1.0 [list $x $y $x -50.0 [expr {$::ring_east - 8.0}] -50.0]
    macro_stack 4 5 [expr {$::ring_east - 8.0}] -50.0
    route metal5 2.0 [list [expr {$::ring_east - 8.0}] -50.0 [expr {$::ring_east - 4.0}] -50.0]

    # output pins on the east edge, over the CM loop on metal5
    foreach {net side index} {outn -1 4 outp 1 3} {
        set y [expr {$side * 38.0}]
        route metal5 2.0 [list [expr {$sense_x + 10.0}] [expr {$side * $output_y}] [expr {$sense_x + 10.0}] $y \
            [expr {$::ring_east - 10.0}] $y]
        macro_stack 3 5 [expr {$::ring_east - 10.0}] $y
        edge_port $net metal3 [expr {$::ring_east - 10.0}] [expr {$y - 1.0}] $::ring_east [expr {$y + 1.0}] $index
    }

    # CS AND CG BIAS, TEST, VSS
    # each line leaves its pin on its own layer and turns south in channel A (vbcg in channel
    # B) to the bias channel
    # vbcas is a metal2 bar along the CS pair's east edge, tapped clear of the crowded axis
    lassign [macro_pin cs vbcas] - x1 y1 x2 y2
    route metal2 0.6 [list $x1 -10.0 $vbcas_a -10.0 $vbcas_a $::channel_top]
    name_net vbcas metal2 $vbcas_a -20.0
    lassign [macro_pin cs vbcs] - x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    route metal3 [expr {$y2 - $y1}] [list $x1 $y $vbcs_a $y]
    route metal3 0.6 [list $vbcs_a $y $vbcs_a $::channel_top]
    name_net vbcs metal3 $vbcs_a -20.0
    lassign [macro_pin cs test] - x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    route metal1 [expr {$y2 - $y1}] [list $x1 $y $test_a $y]
    macro_stack 1 2 $test_a $y
    route metal2 0.6 [list $test_a $y $test_a $::channel_top]

    lassign [macro_pin cs vss] - x1 y1 x2 y2
    strap metal3 $x1 $y1 [expr {$vss_a + 0.5}] $y2
    macro_stack 3 4 $vss_a [expr {($y1 + $y2) / 2}] 0.6
    lassign [macro_pin cg vss] - x1 y1 x2 y2
    strap metal1 [expr {$ground_a - 0.25}] $y1 $x2 $y2
    macro_stack 1 4 $ground_a [expr {($y1 + $y2) / 2}]
    strap metal4 [expr {$vss_a - 0.5}] -0.5 [expr {$ground_a + 0.3}] 0.5
    route metal4 1.0 [list $vss_a 0 $vss_a [dict get $::bias_channel vss]]

    foreach {net track} [list vbsink $vbsink_a vbcg $vbcg_b] {
        lassign [macro_centre cg $net] x y
        macro_stack 1 3 $x $y
        route metal3 0.5 [list $x $y $track $y $track $::channel_top]
        name_net $net metal3 $track -10.0
    }

    # CS output shields
    # the patches over the diode legs tie to the vss spine on metal4 under the CS outputs
    route metal4 1.0 [list $vss_a [expr {-$tap_y}] $diode_b [expr {-$tap_y}]]
    route metal4 1.0 [list $vss_a $tap_y $diode_b $tap_y]
    route metal4 1.0 [list $vss_a 0 $vss_a $tap_y]

    # MIRROR EDGE
    # trim lines, vbshift and vss leave the mirror's west edge and turn south in channel B
    foreach bit {3 2 1 0} track {340.5 341.5 342.5 343.5} {
        lassign [macro_pin mir trim$bit] - x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        route metal2 0.3 [list $x2 $y $track $y $track $::channel_top]
    }
    # the mirror's vss bar leaves on metal1 and joins the CS output shield under metal5
    lassign [macro_pin mir vss] - x1 y1 x2 y2
    strap metal1 342.7 $y1 $x2 $y2
    macro_stack 1 4 343.0 [expr {($y1 + $y2) / 2}]
    route metal4 1.0 [list 343.0 [expr {($y1 + $y2) / 2}] 343.0 [expr {-$tap_y}] $diode_b [expr {-$tap_y}]]
    lassign [macro_pin mir vbshift] - x1 y1 x2 y2
    route metal3 0.6 [list $x2 0 344.6 0 344.6 $::channel_top]
    name_net vbshift metal3 344.6 -10.0

    # BIAS CHANNEL
    foreach {net layer x} [list vbcs metal3 $vbcs_a vbcas metal2 $vbcas_a vbsink metal3 $vbsink_a \
            vbcg metal3 $vbcg_b vbshift metal3 344.6 vbtail metal3 $vbtail_x] {
        channel_line $net $layer $x [channel_rise $net]
    }
    foreach {net x port_x index} [list test $test_a 134.0 12 trim3 340.5 122.0 11 trim2 341.5 125.0 10 \
            trim1 342.5 128.0 9 trim0 343.5 131.0 8] {
        channel_line $net metal2 $x $port_x
        channel_port $net $port_x $index
    }
    channel_rise vss
    lassign [macro_pin bias iref] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    macro_stack 3 4 $x [expr {($y1 + $y2) / 2}] 0.6
    route metal3 1.0 [list $x [expr {($y1 + $y2) / 2}] $x [expr {$::ring_south + 1.0}]]
    edge_port iref metal3 [expr {$x - 0.5}] $::ring_south [expr {$x + 0.5}] [expr {$::ring_south + 1.0}] 7
    lassign [macro_centre bias vdd] x y
    macro_stack 4 5 $x $y
    route metal5 2.0 [list $x $y $x -137.5 489.0 -137.5]

    # MIRROR SUPPLY
    # the vdd straps of the array end at its east edge, where two metal5 straps take them to
    # the ring past the output bus
    lassign [macro_pin mir vdd] - x1 y1 x2 y2
    set supply_x [expr {($x1 + $x2) / 2}]
    foreach y {14.4 28.8 43.2 57.6 -14.4 -28.8 -43.2 -57.6} {
        strap metal4 [expr {$supply_x - 0.8}] [expr {$y - 0.6}] [expr {$supply_x + 0.8}] [expr {$y + 0.6}]
        macro_stack 4 5 $supply_x $y
    }
    route metal5 2.0 [list $supply_x 14.4 $supply_x [expr {$::ring_north - 4.0}]]
    route metal5 2.0 [list $supply_x -14.4 $supply_x [expr {$::ring_south + 4.0}]]

    # RING
    # vss on metal4 under vdd on metal5, 4 um wide, 2 um inside the outline
    foreach {layer} {metal4 metal5} {
        strap $layer 2.0 [expr {$::ring_south + 2.0}] 6.0 [expr {$::ring_north - 2.0}]
        strap $layer [expr {$::ring_east - 6.0}] [expr {$::ring_south + 2.0}] [expr {$::ring_east - 2.0}] [expr {$::ring_north - 2.0}]
        strap $layer 2.0 [expr {$::ring_south + 2.0}] [expr {$::ring_east - 2.0}] [expr {$::ring_south + 6.0}]
        strap $layer 2.0 [expr {$::ring_north - 6.0}] [expr {$::ring_east - 2.0}] [expr {$::ring_north - 2.0}]
    }
    route metal4 1.0 [list $vss_a [dict get $::bias_channel vss] 4.0 [dict get $::bias_channel vss] \
        [lindex [macro_centre bias vss] 0] [dict get $::bias_channel vss]]
    edge_port vss metal4 2.0 [expr {$::ring_north - 6.0}] 6.0 [expr {$::ring_north - 2.0}] 6
    edge_port vdd metal5 2.0 [expr {$::ring_north - 6.0}] 6.0 [expr {$::ring_north - 2.0}] 5

    # the load's guard ring up to the north side of the ring
    lassign [macro_pin load vss] - x1 y1 x2 y2
    route metal1 0.4 [list $load_x $y1 $load_x 12.5]
    macro_stack 1 4 $load_x 12.5
    route metal4 1.0 [list $load_x 12.5 $load_x [expr {$::ring_north - 4.0}]]

    # OUTLINE
    property FIXED_BBOX "0 [um $::ring_south] [um $::ring_east] [um $::ring_north]"
    refresh_cells
    write_cell codina_lna
    lef write [file join $::output_dir codina_lna.lef] -hide
}

# Magic leaves out the layers that bloat-all makes (rpm, the high-resistance poly implant)
# from a cell that it has already written to a GDS file in the same session. Every cell is
# therefore saved and read back before the macro, which holds them all, is written.
proc refresh_cells {} {
    global output_dir
    set folder [file join $output_dir mag]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    writeall force
    foreach cell [cellname list allcells] {
        if {$cell ne "codina_lna"} {
            flush $cell
        }
    }
    cd $here
    load codina_lna -silent
}

# The macro as a hierarchy, one .subckt a cell, with the routes as capacitors of the top cell,
# beside its bare placement. This runs as a second pass (EXTRACT in the environment) on the
# cells that the drawing pass saved under build/layout/mag, because ext2spice leaves out the
# cells that the kit's generators drew in the same session, the load among them.
proc extract_codina_lna {} {
    global output_dir
    set folder [file join $output_dir hierarchy]
    file delete -force $folder
    file mkdir $folder
    cd $folder
    addpath [file join $output_dir mag]
    foreach cell {codina_lna codina_lna_bare} {
        load $cell -silent
        select top cell
        extract all
        ext2spice hierarchy on
        ext2spice cthresh 0
        ext2spice format ngspice
        ext2spice -o $cell.spice
    }
}

# CELLS
# CELLS in the environment narrows the run to some of the drawn cells
set cells {load cg_pair cs_pair mirror cmfb bias codina_lna}
if {[info exists ::env(CELLS)]} {
    set cells $::env(CELLS)
}
if {[info exists ::env(EXTRACT)]} {
    if {[catch extract_codina_lna message]} {
        puts stderr "core.tcl: extraction of codina_lna: $message"
        exit 1
    }
    quit -noprompt
}
# Magic's batch mode goes on after a failed command, so a failure must end the run itself.
foreach cell $cells {
    if {[catch {draw_$cell} message]} {
        puts stderr "core.tcl: $cell: $message"
        exit 1
    }
}
quit -noprompt
