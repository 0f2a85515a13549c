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
