# CG PAIR
# p half mirrored on the left of the n half; each half stacks the CG device, the sink and the
# degeneration row, and neighbouring guard rings share their lines

# An nfet with its gate rows tied on a bar over the ring's left side, the strips of parity upper
# strapped on metal2 along the top of the fingers and the others along the bottom
proc cg_pair_mos {cell width length fingers upper strap_height} {
    load $cell -silent
    set finger [expr {double($width) / $fingers}]
    # The ring's bottom line lies on the top line of the ring below, whose contacts serve both;
    # two cut arrays on one line would not align.
    device sky130_fd_pr__nfet_01v8 [list w $finger l $length nf $fingers gbc 0]
    lassign [ring_half] ring_x ring_y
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
    lassign [ring_half] ring_x ring_y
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
