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

# A metal3 column at x and its mirror image, from one metal2 level to another, with via stacks
# from metal1 at the levels in stacks
proc cs_pair_line {x from to stacks {half 0.3}} {
    foreach x [list $x [expr {-$x}]] {
        strap metal3 [expr {$x - $half}] [expr {min($from, $to) - 0.5}] [expr {$x + $half}] [expr {max($from, $to) + 0.5}]
        foreach y [list $from $to] {
            cs_pair_via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        foreach y $stacks {
            cs_pair_via via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            cs_pair_via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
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
# The cascode segments and the CS device are fingers of one diffusion, the segments on the left;
# the strip between them and every second strip from it is the cascode node, strapped on metal2
# over the upper half. Drains of the segments and sources of the CS device share the lower
# metal2 track, split at that strip. Each segment group has its own gate rows, and the leftmost
# group's run out to a spine. The CS gate spine on the right carries a via stack for the gate
# line above. Returns the ring, the half width and the x span of each group.
proc cs_pair_row {groups gain_fingers width length} {
    load cs_pair_row -silent
    set cascode_fingers [tcl::mathop::+ {*}$groups]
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
    set spans {}
    set start 0
    foreach count $groups {
        set x1 [expr {$first + $start * $pitch}]
        set x2 [expr {$x1 + $count * $pitch}]
        lappend spans [list $x1 $x2]
        cs_pair_gate_rows $half [expr {$start ? $x1 + 0.095 : -$ring - 1.2}] [expr {$x2 - 0.095}]
        incr start $count
    }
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
    return [list $ring $half $spans]
}

# A MOS of fingers of the given width in its own cell, drawn at the origin with the given via
# placement; returns the finger pitch, the ring's half width, the fingers' half height and the
# x of the first strip
proc cs_pair_device {cell generator finger length fingers vias} {
    load $cell -silent
    device $generator [concat [list w $finger l $length nf $fingers] $vias]
    set pitch [finger_pitch $length]
    set ring [cs_pair_ring $fingers $pitch]
    return [list $pitch $ring [expr {$finger / 2.0}] [expr {-$fingers * $pitch / 2.0}]]
}

# DUMP ROW
# The dump devices of the segments in one diffusion over their segments, groups in the same
# order. Even strips are the cascode node on the lower metal2 track, odd strips the dump node
# on the upper one. Each group has gate rows above and below the fingers.
proc cs_pair_dump {groups width length} {
    set fingers [tcl::mathop::+ {*}$groups]
    lassign [cs_pair_device cs_pair_dump sky130_fd_pr__nfet_01v8 $width $length $fingers {viadrn +50 viasrc -50}] \
        pitch ring half first
    set start 0
    foreach count $groups {
        set x1 [expr {$first + $start * $pitch}]
        cs_pair_gate_rows $half [expr {$x1 + 0.095}] [expr {$x1 + $count * $pitch - 0.095}]
        incr start $count
    }
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$first + $strip * $pitch}]
        if {$strip % 2} {
            strap via1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$half - 0.45}]
        } else {
            strap via1 [expr {$x - 0.13}] [expr {0.45 - $half}] [expr {$x + 0.13}] -0.5
        }
    }
    strap metal2 [expr {$first + $pitch - 0.2}] 0.35 [expr {-$first - $pitch + 0.2}] [expr {$half - 0.3}]
    strap metal2 [expr {$first - 0.2}] [expr {0.3 - $half}] [expr {-$first + 0.2}] -0.35
    return [list $ring $half]
}

# DUMP DIODE HALF
# Even strips (vdd) on the upper metal2 track, odd strips (dump) on the lower one, gate rows
# above and below over the whole device. The ring's right side reaches the vdd track.
proc cs_pair_diode {width length fingers} {
    lassign [cs_pair_device cs_pair_diode sky130_fd_pr__pfet_01v8 [expr {double($width) / $fingers}] $length \
        $fingers {viasrc +50 viadrn -50}] pitch ring half first
    cs_pair_gate_rows $half [expr {$first + 0.095}] [expr {-$first - 0.095}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$first + $strip * $pitch}]
        if {$strip % 2} {
            set y1 [expr {0.45 - $half}]
            set y2 -0.5
        } else {
            set y1 0.5
            set y2 [expr {$half - 0.45}]
        }
        strap metal1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y2 + 0.06}]
        strap via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    strap metal2 [expr {$first - 0.2}] 0.35 [expr {$ring + 0.2}] [expr {$half - 0.3}]
    strap metal2 [expr {$first + $pitch - 0.2}] [expr {0.3 - $half}] [expr {-$first - $pitch + 0.2}] -0.35
    strap metal1 [expr {$ring - 0.145}] 0.45 [expr {$ring + 0.145}] [expr {$half - 0.4}]
    strap mcon [expr {$ring - 0.085}] 0.5 [expr {$ring + 0.085}] [expr {$half - 0.5}]
    strap via1 [expr {$ring - 0.13}] 0.5 [expr {$ring + 0.13}] [expr {$half - 0.45}]
    return [list $ring $half]
}

# TEST SWITCH
# gate-side strips (odd) on the upper metal2 track, bias-side strips on the lower, both out to the right
proc cs_pair_switch {width length fingers} {
    lassign [cs_pair_device cs_pair_switch sky130_fd_pr__nfet_01v8 [expr {double($width) / $fingers}] $length \
        $fingers {viadrn +50 viasrc -50}] pitch ring half first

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

# GATE COLUMN
# A pfet over an nfet, each in its own ring, gates joined between them. Sources leave on the
# left and drains on the right, to metal1 columns 1.25 um off the centre; the nfet source and
# ring go down to vss. Returns the x of the drain column.
proc cs_pair_column {x pfet_y nfet_y} {
    place cs_pair_column_p $x $pfet_y
    place cs_pair_column_n $x $nfet_y
    strap metal1 [expr {$x - 0.145}] [expr {$nfet_y + 0.66}] [expr {$x + 0.145}] [expr {$pfet_y - 1.205}]
    foreach y [list $pfet_y $nfet_y] {
        strap metal1 [expr {$x - 1.4}] [expr {$y - 0.2}] [expr {$x - 0.105}] [expr {$y + 0.2}]
    }
    strap metal1 [expr {$x + 0.105}] [expr {$nfet_y - 0.2}] [expr {$x + 1.4}] [expr {$nfet_y + 0.2}]
    strap mcon [expr {$x - 0.875}] [expr {$nfet_y - 0.085}] [expr {$x - 0.705}] [expr {$nfet_y + 0.085}]
    strap metal1 [expr {$x - 0.145}] [expr {$pfet_y + 1.205}] [expr {$x + 0.145}] [expr {$pfet_y + 1.535}]
    strap metal1 [expr {$x - 0.145}] [expr {$nfet_y - 0.99}] [expr {$x + 0.145}] [expr {$nfet_y - 0.66}]
    strap mcon [expr {$x - 0.085}] [expr {$pfet_y + 1.745}] [expr {$x + 0.085}] [expr {$pfet_y + 1.915}]
    strap metal1 [expr {$x - 0.145}] [expr {$pfet_y + 1.7}] [expr {$x + 0.145}] [expr {$pfet_y + 1.96}]
    return [expr {$x + 1.25}]
}

proc draw_cs_pair {} {
    set m2_width 1030
    set m2_length 0.15
    set m2_fingers 103
    set segment_fingers {32 16 16}   ;# segments 3 and 4, 2, 1
    set sw_width 400
    set sw_length 0.15
    set sw_fingers 40
    set rg_width 0.35
    set rg_length 11.5
    set cc_side 25
    set cc_units 32
    set cc_columns 4
    set dump_width 600
    set dump_fingers 120
    set logic_pfet 2
    set logic_nfet 1

    # Segments take M2's finger to share its diffusion.
    set finger [expr {double($m2_width) / $m2_fingers}]

    # CHILD CELLS
    lassign [cs_pair_row $segment_fingers $m2_fingers $finger $m2_length] row_ring row_half spans
    lassign [cs_pair_dump $segment_fingers $finger $m2_length] dump_ring dump_half
    lassign [cs_pair_diode [expr {$dump_width / 2}] $m2_length [expr {$dump_fingers / 2}]] diode_ring diode_half
    lassign [cs_pair_switch $sw_width $sw_length $sw_fingers] switch_ring switch_half
    set rg_body [cs_pair_rg $rg_width $rg_length]
    lassign [cs_pair_cc $cc_side $cc_units $cc_columns] cc_x cc_y cc_top
    part cs_pair_column_p sky130_fd_pr__pfet_01v8 [list w $logic_pfet l $m2_length]
    property FIXED_BBOX ""
    part cs_pair_column_n sky130_fd_pr__nfet_01v8 [list w $logic_nfet l $m2_length]
    property FIXED_BBOX ""

    # PLACEMENT
    # The decode, the dump diode and the cascode gate buses lie in a band of height base under
    # the rows. The row's gate spine lands on the gate line at x = -3.3, the switch's test spine
    # at x = -5.1.
    set base 22.8
    set row_x [expr {-$row_ring - 4.2}]
    set row_y [expr {$base + $row_half + 3.8}]
    set switch_x [expr {-$switch_ring - 6.0}]
    set switch_y [expr {$row_y + $row_half + $switch_half + 3.8}]
    set rg_x [expr {-$rg_body - 5.9}]
    set rg_y [expr {$switch_y + $switch_half + 2.6}]
    set strap_y [expr {$rg_y + 1.6}]
    set cc_x0 [expr {-3.0 - $cc_x}]
    set cc_y0 [expr {$strap_y + 1.0 + $cc_y}]
    set segments_left [expr {$row_x + [lindex $spans 0 0]}]
    set segments_right [expr {$row_x + [lindex $spans end 1]}]
    set dump_x [expr {($segments_left + $segments_right) / 2.0}]
    set dump_y $switch_y
    set diode_x [expr {-$diode_ring - 5.0}]
    set diode_y 7.0
    load cs_pair -silent
    foreach {cell x y orientation} [list cs_pair_row $row_x $row_y 0 cs_pair_switch $switch_x $switch_y 0 \
            cs_pair_rg $rg_x $rg_y 90 cs_pair_cc $cc_x0 $cc_y0 0 cs_pair_dump $dump_x $dump_y 0 \
            cs_pair_diode $diode_x $diode_y 0] {
        box 0 0 0 0
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
        getcell $cell ${orientation}h child 0 0 parent [um [expr {-$x}]] [um $y]
    }

    # SUBSTRATE TIES
    # the switch, dump row and resistor rings reach the row ring, whose right side is on vss, through li
    set row_ring_top [expr {$row_y + $row_half + 0.7}]
    set switch_ring_bottom [expr {$switch_y - $switch_half - 0.7}]
    set switch_ring_top [expr {$switch_y + $switch_half + 0.7}]
    set rg_ring_bottom [expr {$rg_y - 0.655}]
    foreach offset {-12 0 12} {
        set x [expr {$switch_x + $offset}]
        cs_pair_mirror locali [expr {$x - 0.25}] $row_ring_top [expr {$x + 0.25}] $switch_ring_bottom
        set x [expr {$dump_x + $offset}]
        cs_pair_mirror locali [expr {$x - 0.25}] $row_ring_top [expr {$x + 0.25}] $switch_ring_bottom
        set x [expr {$rg_x + $offset * 0.8}]
        cs_pair_mirror locali [expr {$x - 0.25}] $switch_ring_top [expr {$x + 0.25}] $rg_ring_bottom
    }

    # CASCODE GATE BUSES
    # Each bus serves the same segment of both halves. Segments 3 and 4 take the old cascode
    # gate strap through the row's spine.
    set spine_x [expr {$row_x - $row_ring - 0.9}]
    set reach [expr {-$spine_x + 0.3}]
    cs_pair_mirror metal1 [expr {$spine_x - 0.3}] [expr {$base + 0.35}] [expr {$spine_x + 0.3}] [expr {$row_y - $row_half}]
    cs_pair_mirror via1 [expr {$spine_x - 0.24}] [expr {$base + 0.41}] [expr {$spine_x + 0.24}] [expr {$base + 1.19}]
    set bus [dict create cas_out3 [expr {$base + 0.8}] cas_out2 20.05 cas_out1 19.05 \
        cas_dump1 18.05 cas_dump2 17.05 cas_dump3 16.05]
    dict for {net y} $bus {
        set width [expr {$net eq "cas_out3" ? 0.5 : 0.25}]
        strap metal2 -$reach [expr {$y - $width}] $reach [expr {$y + $width}]
    }
    set dump_bus 21.55
    strap metal2 -$reach [expr {$dump_bus - 0.75}] $reach [expr {$dump_bus + 0.75}]
    area -1.0 [expr {$dump_bus - 0.75}] 1.0 [expr {$dump_bus + 0.75}]
    label dump c metal2

    # SEGMENT LINES
    # metal3 columns over the rows: gates of the outer groups, links from the dump row's sources
    # to the cascode node, and the dump node down to its bus
    set row_top_gate [expr {$row_y + $row_half + 0.88}]
    set row_bottom_gate [expr {$row_y - $row_half - 0.88}]
    set dump_top_gate [expr {$dump_y + $dump_half + 0.88}]
    set dump_bottom_gate [expr {$dump_y - $dump_half - 0.88}]
    set row_node [expr {$row_y + $row_half / 2.0}]
    set dump_source [expr {$dump_y - $dump_half / 2.0}]
    set dump_drain [expr {$dump_y + $dump_half / 2.0}]
    foreach span $spans segment {3 2 1} {
        set x1 [expr {$row_x + [lindex $span 0]}]
        set x2 [expr {$row_x + [lindex $span 1]}]
        if {$segment != 3} {
            set x [expr {$x1 + 1.0}]
            cs_pair_line $x [dict get $bus cas_out$segment] $row_top_gate [list $row_bottom_gate $row_top_gate]
        }
        set x [expr {$x1 + 2.2}]
        cs_pair_line $x [dict get $bus cas_dump$segment] $dump_top_gate \
            [list $dump_bottom_gate $dump_top_gate]
        for {set x [expr {$x1 + 3.4}]} {$x < $x2 - 0.8} {set x [expr {$x + 2.4}]} {
            cs_pair_line $x $row_node $dump_source {}
        }
        for {set x [expr {$x1 + 4.6}]} {$x < $x2 - 0.8} {set x [expr {$x + 4.8}]} {
            cs_pair_line $x $dump_bus $dump_drain {} 0.5
        }
    }

    # DUMP DIODE
    # Gate rows and drains go up to the dump bus, sources to the vdd track.
    set vdd_track 14.6
    set vbcas_track 13.55
    set diode_top_gate [expr {$diode_y + $diode_half + 0.88}]
    set diode_bottom_gate [expr {$diode_y - $diode_half - 0.88}]
    set diode_drain [expr {$diode_y - $diode_half / 2.0}]
    set diode_source [expr {$diode_y + $diode_half / 2.0}]
    foreach offset {-9 -3 3 9} {
        set x [expr {$diode_x + $offset}]
        cs_pair_line $x $dump_bus $diode_bottom_gate [list $diode_bottom_gate $diode_top_gate] 0.5
        foreach x [list $x [expr {-$x}]] {
            cs_pair_via via2 [expr {$x - 0.3}] [expr {$diode_drain - 0.5}] [expr {$x + 0.3}] [expr {$diode_drain + 0.5}]
        }
    }
    foreach offset {-12 -6 0 6 12} {
        set x [expr {$diode_x + $offset}]
        cs_pair_line $x $vdd_track $diode_source {} 0.5
    }

    # DECODE AND GATE DRIVERS
    # Ten columns from the diode outwards: the inverter of gain1, the NOR of gain1 and gain0 in
    # two columns, its pfets in series from the outer one, the inverter of mode0, then a driver for each bus, whose pfet source is vbcas.
    set nfet_y 6.6
    set pfet_y 10.6
    set tracks [dict create gain1 1.0 gain0 1.7 vss 2.45 gain1_b 3.25 mode0 3.95 mode0_b 4.65]
    set columns {
        gain1 gain1_b vdd  gain1 mode0 nor  gain0 nor vdd  mode0 mode0_b vdd
        vss cas_out1 vbcas  vdd cas_dump1 vbcas  gain1 cas_out2 vbcas  gain1_b cas_dump2 vbcas
        mode0_b cas_out3 vbcas  mode0 cas_dump3 vbcas
    }
    set x -38.0
    set left 0
    foreach {input output source} $columns {
        set drain [cs_pair_column $x $pfet_y $nfet_y]
        set left [expr {$x - 1.6}]

        # gate
        if {$input eq "vdd"} {
            strap metal1 [expr {$x - 0.145}] [expr {$pfet_y + 1.205}] [expr {$x + 0.145}] [expr {$pfet_y + 1.96}]
        } else {
            set y [dict get $tracks $input]
            strap metal1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$nfet_y - 0.66}]
            via_at via1 $x $y
        }
        strap metal1 [expr {$x - 0.145}] [expr {$pfet_y + 1.7}] [expr {$x + 0.145}] [expr {$vdd_track + 0.2}]
        via_at via1 $x $vdd_track

        # nfet source
        strap metal1 [expr {$x - 1.4}] [expr {[dict get $tracks vss] - 0.2}] [expr {$x - 1.1}] [expr {$nfet_y + 0.2}]
        via_at via1 [expr {$x - 1.25}] [dict get $tracks vss]

        # pfet source and drains
        if {$output eq "nor"} {
            strap metal1 [expr {$x + 0.105}] [expr {$pfet_y - 0.2}] [expr {$x + 3.495}] [expr {$pfet_y + 0.2}]
            strap metal1 [expr {$drain - 0.15}] [expr {[dict get $tracks mode0] - 0.2}] [expr {$drain + 0.15}] [expr {$nfet_y + 0.2}]
            via_at via1 $drain [dict get $tracks mode0]
        } else {
            strap metal1 [expr {$x + 0.105}] [expr {$pfet_y - 0.2}] [expr {$x + 1.4}] [expr {$pfet_y + 0.2}]
            if {[dict exists $bus $output]} {
                set y [dict get $bus $output]
                strap metal1 [expr {$drain - 0.15}] [expr {$nfet_y - 0.2}] [expr {$drain + 0.15}] [expr {$y + 0.2}]
            } else {
                set y [dict get $tracks $output]
                strap metal1 [expr {$drain - 0.15}] [expr {$y - 0.2}] [expr {$drain + 0.15}] [expr {$pfet_y + 0.2}]
            }
            via_at via1 $drain $y
        }
        if {$source ne "nor"} {
            set y [expr {$source eq "vdd" ? $vdd_track : $vbcas_track}]
            strap metal1 [expr {$x - 1.4}] [expr {$pfet_y - 0.2}] [expr {$x - 1.1}] [expr {$y + 0.2}]
            via_at via1 [expr {$x - 1.25}] $y
        }
        set x [expr {$x - 3.6}]
    }

    # tracks
    dict for {net y} $tracks {
        set right -36.0
        if {[dict exists {gain1 -4.1 gain0 -3.4 vss 0.3} $net]} {
            set right [dict get {gain1 -4.1 gain0 -3.4 vss 0.3} $net]
        }
        strap metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    strap metal2 $left [expr {$vbcas_track - 0.25}] 1.05 [expr {$vbcas_track + 0.25}]
    strap metal2 $left [expr {$vdd_track - 0.4}] [expr {-$diode_x + $diode_ring + 0.3}] [expr {$vdd_track + 0.4}]
    strap metal2 -4.4 0 -4.1 1.15
    strap metal2 -3.7 0 -3.4 1.85
    strap metal2 0.75 0 1.05 [expr {$vbcas_track + 0.25}]
    strap metal3 -3.3 0 -2.1 [expr {$vdd_track + 0.4}]
    cs_pair_via via2 -3.2 [expr {$vdd_track - 0.3}] -2.2 [expr {$vdd_track + 0.3}]
    cs_pair_via via2 -0.2 [expr {[dict get $tracks vss] - 0.2}] 0.2 [expr {[dict get $tracks vss] + 0.2}]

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
    pin vbcas metal2 0.75 0 1.05 0.3
    pin gain1 metal2 -4.4 0 -4.1 0.3
    pin gain0 metal2 -3.7 0 -3.4 0.3
    pin vdd metal3 -3.3 0 -2.1 0.3
    pin vss metal3 -0.5 0 0.5 0.3
    pin test metal1 -1.9 0 -1.4 0.3
    pin vbcs metal3 1.2 0 1.8 0.3
    write_cell cs_pair
}
