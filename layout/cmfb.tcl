# CMFB
# M5 sinks on the west with their degeneration between them and the axis, the DDA's input quad
# in the middle with a tail above and below it, its load mirror east of the quad and the
# compensation MIM on the east edge. The p side (M5p, drain outp) lies north of y = 0 and the n
# side is its mirror image; only the quad's crossing lines differ between the halves. Each tail
# is one row of eight unit fingers whose gates are cut into the 1, 2 and 5 unit groups, and the
# decode with the two gate switches sits in one row under the lower tail, by the south edge.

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

# A tail: one pfet row of unit fingers with the source band on top tied to the ring. Each
# finger's gate is named in gates: inner fingers take a via at their top contact, outer fingers
# a metal1 riser to a second line above it, and the foot finger a riser below the ring. Returns
# the lines' heights and the x of every finger by its gate.
proc cmfb_tail {cell width length gates band} {
    load $cell -silent
    set fingers [llength $gates]
    device sky130_fd_pr__pfet_01v8 [list w $width l $length nf $fingers viagr 100]
    lassign [ring_half] ring_x ring_y
    set pitch [finger_pitch $length]
    set half [expr {$width / 2.0}]
    set first [expr {-$fingers * $pitch / 2.0}]
    set last [expr {-$first}]
    mos_bands $fingers $pitch $half $band 0

    # ring to the source band
    strap metal2 $last [expr {$half - $band}] [expr {$ring_x + 0.16}] $half
    strap metal1 [expr {$ring_x - 0.16}] [expr {$half - $band}] [expr {$ring_x + 0.16}] $half
    strap via1 [expr {$ring_x - 0.13}] [expr {$half - $band + 0.05}] [expr {$ring_x + 0.13}] [expr {$half - 0.05}]

    # gate groups
    # The generator contacts every finger at both ends; only the contact that a group uses
    # gets a via, and the others stay as drawn.
    set inner [expr {$half + 0.3225}]
    set outer [expr {$inner + 0.69}]
    set foot [expr {-$ring_y - 0.43}]
    set places [dict create]
    for {set index 0} {$index < $fingers} {incr index} {
        set x [expr {$first + ($index + 0.5) * $pitch}]
        set gate [lindex $gates $index]
        dict lappend places $gate $x
        switch $gate {
            inner {
                strap metal1 [expr {$x - 0.17}] [expr {$inner - 0.16}] [expr {$x + 0.17}] [expr {$inner + 0.16}]
                via_at via1 $x $inner
            }
            outer {
                strap metal1 [expr {$x - 0.17}] [expr {$inner - 0.16}] [expr {$x + 0.17}] [expr {$outer + 0.16}]
                via_at via1 $x $outer
            }
            foot {
                strap metal1 [expr {$x - 0.17}] [expr {$foot - 0.16}] [expr {$x + 0.17}] [expr {0.16 - $inner}]
                via_at via1 $x $foot
            }
        }
    }
    return [dict create ring_x $ring_x ring_y $ring_y half $half first $first last $last \
        inner $inner outer $outer foot $foot places $places]
}

# A via stack from a band or a metal1 point at (x, y) and a metal3 riser to a metal2 track
proc cmfb_riser {x y track {metal1 0}} {
    if {$metal1} {
        via_at via1 $x $y
    }
    via_at via2 $x $y
    strap metal3 [expr {$x - 0.165}] [expr {min($y, $track)}] [expr {$x + 0.165}] [expr {max($y, $track)}]
    via_at via2 $x $track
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
    set unit_width 4.375        ;# xmta0..2 xmtb0..2, one unit a finger
    set tail_length 0.5
    set tail_gates {inner outer inner foot inner inner outer inner}  ;# g5 inner, g2 outer, vbtail foot
    set load_width 10           ;# xml1 xml2
    set load_length 1
    set sink_width 400          ;# xm5p xm5n
    set sink_length 0.25
    set sink_fingers 40
    set degeneration_width 5.73 ;# xr5p xr5n, 100 ohm
    set degeneration_length 0.51
    set compensation_side 30    ;# xccomp
    set compensation_units 2
    set logic_n 1               ;# xd0na xd0nb xd2n, and xg5n xg2n
    set logic_p 2               ;# xd0pa xd0pb xd2p
    set pullup_p 1              ;# xg5p xg2p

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
    set vbtail_x -3.335
    set g5_x 6.3                ;# metal4 lines from the switches to both tails
    set g2_x 7.3
    set switch_y -29.0          ;# decode and switch row

    # CHILD CELLS
    set input [ringed_mos cmfb_input sky130_fd_pr__pfet_01v8 $input_width $input_length $input_fingers 1 2.0 1]
    set tail [cmfb_tail cmfb_tail $unit_width $tail_length $tail_gates 1.5]
    set mirror [ringed_mos cmfb_load sky130_fd_pr__nfet_01v8 $load_width $load_length 1 1 2.0 1]
    set sink [ringed_mos cmfb_sink sky130_fd_pr__nfet_01v8 $sink_width $sink_length $sink_fingers 1 2.0 0]
    lassign [cmfb_resistor cmfb_degeneration $degeneration_width $degeneration_length] resistor_ring body
    lassign [cmfb_compensation $compensation_side $compensation_units $vss_tab_y $south] plate_x plate_top
    set shapes [dict create]
    foreach {cell generator width upper band tie contact} [list \
            cmfb_logic_n sky130_fd_pr__nfet_01v8 $logic_n 1 0.4 1 1 \
            cmfb_pass_n sky130_fd_pr__nfet_01v8 $logic_n 1 0.4 0 1 \
            cmfb_logic_p sky130_fd_pr__pfet_01v8 $logic_p 1 0.8 1 1 \
            cmfb_series_p sky130_fd_pr__pfet_01v8 $logic_p 1 0.8 0 0 \
            cmfb_supply_p sky130_fd_pr__pfet_01v8 $logic_p 0 0.8 1 1 \
            cmfb_pullup_p sky130_fd_pr__pfet_01v8 $pullup_p 1 0.4 1 1] {
        set shape [ringed_mos $cell $generator $width 0.15 1 $upper $band $tie $contact]
        dict set shapes $cell [dict merge $shape [dict create band $band]]
    }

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
    # g5 and g2 run along the outer end of both tails to their metal4 lines east of the vdd
    # line; vbtail comes up on metal3 and reaches each tail's foot finger from the quad side.
    set tail_ring [dict get $tail ring_x]
    set tail_source [expr {$tail_y + $tail_half - 0.75}]
    set inner [expr {$tail_y + [dict get $tail inner]}]
    set outer [expr {$tail_y + [dict get $tail outer]}]
    set foot [expr {$tail_y + [dict get $tail foot]}]
    set places [dict get $tail places]
    set gate_west [expr {[tcl::mathfunc::min {*}[dict get $places inner] {*}[dict get $places outer]] - 0.17}]
    set foot_x [lindex [dict get $places foot] 0]
    cmfb_mirror metal2 $gate_west [expr {$inner - 0.16}] [expr {$g5_x + 0.25}] [expr {$inner + 0.16}]
    cmfb_mirror metal2 $gate_west [expr {$outer - 0.16}] [expr {$g2_x + 0.25}] [expr {$outer + 0.16}]
    cmfb_mirror metal2 [expr {$vbtail_x - 0.25}] [expr {$foot - 0.16}] [expr {$foot_x + 0.13}] [expr {$foot + 0.16}]
    foreach side {1 -1} {
        cmfb_stack $g5_x [expr {$side * $inner}] 2 4
        cmfb_stack $g2_x [expr {$side * $outer}] 2 4
        cmfb_stack $vbtail_x [expr {$side * $foot}] 2 3
        cmfb_stack 5.1 [expr {$side * $tail_source}] 2 4
    }
    strap metal3 [expr {$vbtail_x - 0.25}] $south [expr {$vbtail_x + 0.25}] $foot
    cmfb_mirror metal2 [expr {$tail_ring + 0.16}] [expr {$tail_source - 0.75}] 5.35 [expr {$tail_source + 0.75}]
    strap metal4 4.85 $south 5.35 $tail_source

    # SWITCH ROW
    # the NOR2 and inverter, then g5's and g2's switches with vbtail passing between them;
    # columns: name cell x, nets of top band, bottom band, gate and ring, side of the gate tap
    # xd0pb's ring has no contact. Its well overlaps those of xd2p and xd0pa, which are tied to
    # vdd, so the pfets from xd2p to xg5p stand 2.1 um apart and must stay that close.
    set switches [list \
        xd0na cmfb_logic_n -18.3 m0 {} gain0 vss -1 \
        xd0nb cmfb_logic_n -16.2 m0 {} gain1 vss -1 \
        xd2n cmfb_logic_n -14.1 m2b {} gain1 vss -1 \
        xd2p cmfb_logic_p -11.6 m2b vdd gain1 {} -1 \
        xd0pb cmfb_series_p -9.5 m0 {} gain1 {} -1 \
        xd0pa cmfb_supply_p -7.4 {} {} gain0 vdd 1 \
        xg5p cmfb_pullup_p -5.3 g5 vdd m0 {} 1 \
        xg5n cmfb_pass_n -1.7 g5 vbtail m0 vss 1 \
        xg2n cmfb_pass_n 0.6 g2 vbtail m2b vss 1 \
        xg2p cmfb_pullup_p 3.1 g2 vdd m2b {} 1]
    set tracks [dict create m0 1.4 m2b 2.1 g5 2.8 g2 3.5 vdd -1.4 gain1 -2.1 vbtail -2.1 gain0 -2.8]
    set points [dict create vdd 5.1 vbtail $vbtail_x g5 $g5_x g2 $g2_x]
    set centres [dict create]
    set taps [dict create]
    foreach {name cell x top bottom gate ring side} $switches {
        cmfb_place $cell $x $switch_y 0
        dict set centres $name $x
        set shape [dict get $shapes $cell]
        set ring_x [dict get $shape ring_x]
        # a narrow device's band vias sit off its centre to keep the two metal3 pads apart
        set centre [expr {max([dict get $shape half] - [dict get $shape band] / 2.0, 0.35)}]
        foreach {net point_x point_y metal1} [list \
                $top $x [expr {$switch_y + $centre}] 0 \
                $bottom $x [expr {$switch_y - $centre}] 0 \
                $gate [expr {$x - $ring_x}] [expr {$switch_y + $side * 0.6}] 1 \
                $ring [expr {$x + $ring_x}] [expr {$switch_y + ($ring eq "vss" ? 0.6 : -0.6)}] 1] {
            if {$net eq ""} {
                continue
            }
            if {$net eq "vss"} {
                cmfb_riser $point_x $point_y $vss_tab_y $metal1
                continue
            }
            cmfb_riser $point_x $point_y [expr {$switch_y + [dict get $tracks $net]}] $metal1
            dict lappend points $net $point_x
            dict set taps $name $net $point_x
        }
    }
    dict for {net xs} $points {
        set y [expr {$switch_y + [dict get $tracks $net]}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        strap metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
    cmfb_stack $vbtail_x [expr {$switch_y + [dict get $tracks vbtail]}] 2 3
    cmfb_stack 5.1 [expr {$switch_y + [dict get $tracks vdd]}] 2 4
    foreach {net x top} [list g5 $g5_x $inner g2 $g2_x $outer] {
        set y [expr {$switch_y + [dict get $tracks $net]}]
        cmfb_stack $x $y 2 4
        strap metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $top
    }

    # d0 joins the two series pfets' bottom bands
    set logic [dict get $shapes cmfb_logic_p]
    set d0_y [expr {$switch_y - [dict get $logic half]}]
    strap metal2 [dict get $centres xd0pb] $d0_y [dict get $centres xd0pa] [expr {$d0_y + [dict get $logic band]}]

    # gain inputs down to the south edge
    set gain1_x [dict get $taps xd0pb gain1]
    set gain0_x [dict get $taps xd0pa gain0]
    foreach {net x} [list gain1 $gain1_x gain0 $gain0_x] {
        strap metal3 [expr {$x - 0.25}] $south [expr {$x + 0.25}] [expr {$switch_y + [dict get $tracks $net]}]
    }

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
    pin vbtail metal3 [expr {$vbtail_x - 0.25}] $south [expr {$vbtail_x + 0.25}] [expr {$south + 1.0}]
    pin gain1 metal3 [expr {$gain1_x - 0.25}] $south [expr {$gain1_x + 0.25}] [expr {$south + 1.0}]
    pin gain0 metal3 [expr {$gain0_x - 0.25}] $south [expr {$gain0_x + 0.25}] [expr {$south + 1.0}]
    pin vdd metal4 4.85 $south 5.35 [expr {$south + 1.0}]
    write_cell cmfb
}
