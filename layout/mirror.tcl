# MIRROR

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
    via_at via1 0 $drain

    # gates out on li
    set switch_gate [expr {$switch_bottom - 0.32}]
    strap locali -$outer [expr {$switch_bottom - 0.405}] -$switch_reach [expr {$switch_bottom - 0.235}]
    mirror_mcon -$outer $switch_gate
    via_at via1 -$outer $switch_gate
    set unit_gate [expr {$unit_bottom - 0.32}]
    strap locali $unit_reach [expr {$unit_bottom - 0.405}] $outer [expr {$unit_bottom - 0.235}]
    mirror_mcon $outer $unit_gate
    via_at via1 $outer $unit_gate

    # resistor heads
    set upper [expr {$resistor_top - 1.08}]
    set lower [expr {$resistor_bottom + 1.08}]
    via_at via1 -$inner $upper
    via_at via1 $inner $lower

    # vdd rail, nwell tap, supply track
    strap metal1 -$edge [expr {$switch_top + 0.2}] $edge [expr {$switch_top + 0.8}]
    strap nsubdiff -$edge [expr {$switch_top + 0.32}] $edge [expr {$switch_top + 0.68}]
    strap locali [expr {0.12 - $edge}] [expr {$switch_top + 0.335}] [expr {$edge - 0.12}] [expr {$switch_top + 0.665}]
    strap nsubdiffcont [expr {0.25 - $edge}] [expr {$switch_top + 0.415}] [expr {$edge - 0.25}] [expr {$switch_top + 0.585}]
    strap viali [expr {0.25 - $edge}] [expr {$switch_top + 0.415}] [expr {$edge - 0.25}] [expr {$switch_top + 0.585}]
    set supply [expr {$inner / 2}]
    via_at via1 $supply [expr {$switch_top + 0.5}]
    via_at via2 $supply [expr {$switch_top + 0.5}]
    strap metal3 -$edge [expr {$switch_top + 0.33}] $edge [expr {$switch_top + 0.67}]

    return [dict create width $width height $height supply [expr {$switch_top + 0.5}] \
        lanes [dict create switch -$outer upper -$inner drain 0 lower $inner gate $outer] \
        terminals [dict create switch $switch_gate upper $upper drain $drain lower $lower gate $unit_gate]]
}

# Distance from the centre of a res_high_po to the middle of its head contact
proc mirror_head {length} {
    return [expr {($length - 0.16) / 2 + 1.08}]
}

# DECODE COLUMN
# A pfet over an nfet with their gates joined, as in an inverter. The nfet stands offset to the
# right so that each source, drain and gate of the column leaves on a metal2 lane of its own:
# p left and right, n left and right, then the gate. Supply strips run on metal1 to the tap row
# above or the vss bar below. Returns the lanes as {net x y}, y being where each lane starts.
proc mirror_column {x nets pfet_top nfet_top pfet_width nfet_width vss_top} {
    lassign $nets input p_left p_right n_left n_right
    set pfet_bottom [expr {$pfet_top - $pfet_width}]
    set nfet_bottom [expr {$nfet_top - $nfet_width}]
    set n_x [expr {$x + 0.88}]
    place mirror_decode_p $x [expr {$pfet_top - 0.18 - $pfet_width / 2.0}]
    place mirror_decode_n $n_x [expr {$nfet_top + 0.155 - $nfet_width / 2.0}]

    # gate join
    set bar [expr {$nfet_top + 0.31}]
    set gate_x [expr {$x + 1.54}]
    strap metal1 [expr {$x - 0.145}] [expr {$bar - 0.15}] [expr {$x + 0.145}] [expr {$pfet_bottom - 0.3}]
    strap metal1 [expr {$x - 0.145}] [expr {$bar - 0.15}] [expr {$gate_x + 0.13}] [expr {$bar + 0.15}]
    via_at via1 $gate_x $bar
    set lanes [list [list $input $gate_x $bar]]

    set middle [expr {$pfet_top - $pfet_width / 2.0}]
    foreach net [list $p_left $p_right] strip [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
        if {$net eq "vdd"} {
            strap metal1 [expr {$strip - 0.115}] [expr {$pfet_top - 0.1}] [expr {$strip + 0.115}] -0.9
        } else {
            via_at via1 $strip $middle
            lappend lanes [list $net $strip $middle]
        }
    }
    set middle [expr {$nfet_top - $nfet_width / 2.0}]
    foreach net [list $n_left $n_right] strip [list [expr {$n_x - 0.22}] [expr {$n_x + 0.22}]] {
        if {$net eq "vss"} {
            strap metal1 [expr {$strip - 0.115}] [expr {$vss_top - 0.1}] [expr {$strip + 0.115}] [expr {$nfet_bottom + 0.1}]
        } else {
            via_at via1 $strip $middle
            lappend lanes [list $net $strip $middle]
        }
    }
    return $lanes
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
    riser [expr {$side * $gate_reach}] $resistor_y
    via_at via3 [expr {$side * $gate_reach}] $resistor_y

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
    via_at via1 [expr {$side * $sink}] $pad
    strap metal2 [expr {$side * $sink - 0.15}] [expr {$vbshift_y - 0.2}] [expr {$side * $sink + 0.15}] [expr {$pad + 0.2}]
    via_at via2 [expr {$side * $sink}] $vbshift_y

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
    via_at via3 $near $bar
    via_at via3 [expr {$side * $gate_reach}] $bar
    strap metal3 [expr {min($near, $side * $gate_reach) - 0.19}] [expr {$bar - 0.17}] \
        [expr {max($near, $side * $gate_reach) + 0.19}] [expr {$bar + 0.17}]

    # Rsh to the bottom plates
    set outer [expr {$side * ($gate_reach + 2 * $head)}]
    riser $outer $resistor_y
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
    set xgp_width 2         ;# decode pfets xgi0p .. xb3pb
    set xgn_width 1         ;# and nfets xgi0n .. xb3nb
    set xg_length 0.15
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
    # F G H the fixed groups of 15, 8 and 7 units, A B C E the trim groups of 1, 2, 4 and 8
    # units (bits 0 to 3 in mode 0). Each side is the mirror image of the other, and every
    # group of each side has its centroid on the centre of the array, except bit 0: one unit a
    # side cannot sit on the centre for both sides, so each sits one column off it, p to the
    # right. The diodes and the 15 are spread over the three rows. The 8, B and E stay in the
    # outer rows and the 7, A and C in the middle one, which keeps each row to the 41 tracks of
    # the single fixed group, and each of them has about the spread of the diodes across the
    # row. The 12 diodes of a side leave two inner slots as dummies and fill an edge slot of the
    # bottom row, so that their centroid stays exact with four diodes to a row.
    set map {
        .DdFeDgEgFfGgDfFbFeE.eEfBfFdGgFfGeGdEfDd.
        CdHcDhHcF.ChFhDhHdFa.AfDhHdHfHc.fChHdChDc
        fdfEdGfGeFgD.GeEBDfF.fFdbeEg.dGfEgFgDeFDF
    }

    # nets of a unit: switch gate, switch drain, resistor foot, drain, gate
    set nets {
        D {vss adp rdp dp gp}       d {vss adn rdn dn gn}
        F {mode2 af15p rf15p outn gp}   f {mode2 af15n rf15n outp gn}
        G {mode1 af8p rf8p outn gp}     g {mode1 af8n rf8n outp gn}
        H {mode12 af7p rf7p outn gp}    h {mode12 af7n rf7n outp gn}
        A {b0 au0p ru0p outn gp}    a {b0 au0n ru0n outp gn}
        B {b1 au1p ru1p outn gp}    b {b1 au1n ru1n outp gn}
        C {b2 au2p ru2p outn gp}    c {b2 au2n ru2n outp gn}
        E {b3 au3p ru3p outn gp}    e {b3 au3n ru3n outp gn}
        . {vdd vdd vdd vdd vdd}
    }
    set terminals {switch upper lower drain gate}

    # tracks over each row from the bottom, for the rows of the map in its order; a net named
    # twice gets a double track
    # The p diode node and gate line run under the drain and gate terminals and the n pair over
    # them, and the lift puts the terminals between the two, so no lane of one side crosses the
    # other side's pair. A spare slot carries no track. The spares keep other metal3 off both
    # pairs, because an edge within a few microns couples along the whole row.
    set lift 2.56
    set outer {
        spare spare dp gp spare spare spare dn gn spare spare spare
        rf15n outp outp mode2 outn outn rf15p rdn vss rdp
        ru1p ru1n ru3p ru3n rf8p rf8n
        adp adn af15p af15n af8p af8n au1p au1n au3p au3n
        b1 b3 mode1
    }
    set middle {
        spare spare dp gp spare spare spare dn gn spare spare spare
        rf15n outp outp mode2 outn outn rf15p rdn vss rdp
        ru2p ru2n rf7p rf7n
        adp adn af15p af15n af7p af7n au2p au2n
        b0 b2 mode12
    }
    set slots [list $outer $middle $outer]

    # ARRAY
    set unit [mirror_unit [dict create xs_width $xs_width xs_fingers $xs_fingers \
        xs_length $xs_length xm_width $xm_width xm_fingers $xm_fingers xm_length $xm_length \
        xr_width $xr_width xr_length $xr_length] \
        [tcl::mathfunc::max {*}[lmap row $slots {llength $row}]] $lift]
    set sizes [dict create xsh_length $xsh_length xcb_width $xcb_width xcb_length $xcb_length \
        xcb_columns $xcb_columns xcb_rows $xcb_rows xmsh_width $xmsh_width \
        xmsh_length $xmsh_length xrsh_length $xrsh_length]
    part mirror_decode_p sky130_fd_pr__pfet_01v8 [list w $xgp_width l $xg_length guard 0 topc 0 botc 1]
    part mirror_decode_n sky130_fd_pr__nfet_01v8 [list w $xgn_width l $xg_length guard 0 topc 1 botc 0]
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
    # track holds each placed row's nets with the bottom and top of their tracks
    set track {}
    set row [llength $rows]
    foreach names $slots {
        set index 0
        foreach net $names {
            set y [expr {0.25 + $index * 0.64}]
            if {[dict exists $track $row $net]} {
                dict set track $row $net [list [lindex [dict get $track $row $net] 0] [expr {$y + 0.34}]]
            } else {
                dict set track $row $net [list $y [expr {$y + 0.34}]]
            }
            incr index
        }
        incr row -1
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
                } elseif {[dict exists $track $row $net]} {
                    lassign [dict get $track $row $net] low high
                    set target [expr {$bottom + ($low + $high) / 2}]
                    dict lappend taps $row,$net $lane
                } else {
                    continue
                }
                set from [expr {$bottom + [dict get $ends $terminal]}]
                strap metal2 [expr {$lane - 0.15}] [expr {min($from, $target) - 0.2}] \
                    [expr {$lane + 0.15}] [expr {max($from, $target) + 0.2}]
                via_at via2 $lane $target
            }
        }
    }

    # STRAPS
    # p side nets leave on the left and n side nets on the right. The outputs and the switch
    # gate lines take the middle, so that each output track carries half its row's current, and
    # vss comes up west of the decode row.
    set strap {}
    set inner {rdp rf15p rf8p rf7p ru1p ru2p ru3p adp af15p af8p af7p au1p au2p au3p}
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
    foreach net {mode1 b0 b1 b2 b3 mode2 mode12} x {-2.1 -1.4 -0.7 0 0.7 1.4 2.1} {
        dict set strap $net [list $x 0.4]
    }
    dict set strap vss {-31.0 0.4}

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
        lassign [dict get $track $row $net] low high
        set bottom [expr {$row * $height}]
        set xs [lsort -real [concat $xs $x]]
        strap metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$bottom + $low}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$bottom + $high}]
        set y [expr {$bottom + ($low + $high) / 2}]
        via_at via3 $x $y
        dict lappend reach $net $y
    }

    # MODE DECODE
    # Columns from the west, each {gate, p left, p right, n left, n right}: b0 and b1 (AOI222),
    # b3 (NAND2), the inverters to mode2, gain0b, mode12 and gain1b, mode0 and mode1 (NOR2), then
    # b2 (AOI22). The inner nodes of the pull-up and pull-down stacks end in u and d.
    set columns {
        {mode0 vdd b0u0 b0 b0d0}        {trim0 b0u0 vdd b0d0 vss}
        {mode1 b0u0 b0u1 b0 b0d1}       {trim1 b0u1 b0u0 b0d1 vss}
        {mode2 b0u1 b0 b0 b0d2}         {trim2 b0 b0u1 b0d2 vss}
        {mode0 vdd b1u0 b1 b1d0}        {trim1 b1u0 vdd b1d0 vss}
        {mode1 b1u0 b1u1 b1 b1d1}       {trim2 b1u1 b1u0 b1d1 vss}
        {mode2 b1u1 b1 b1 b1d2}         {trim3 b1 b1u1 b1d2 vss}
        {mode0 vdd b3 b3 b3d}           {trim3 b3 vdd b3d vss}
        {gain1b vdd mode2 vss mode2}    {gain0 vdd gain0b vss gain0b}
        {mode0 vdd mode12 vss mode12}   {gain1 vdd gain1b vss gain1b}
        {gain0 vdd m0x vss mode0}       {gain1 m0x mode0 mode0 vss}
        {gain0b vdd m1x vss mode1}      {gain1 m1x mode1 mode1 vss}
        {mode0 vdd b2u0 b2 b2d0}        {trim2 b2u0 vdd b2d0 vss}
        {mode1 b2u0 b2 b2 b2d1}         {trim3 b2 b2u0 b2d1 vss}
    }

    # metal3 tracks from the top, nets that share one lie apart along it
    set decode_tracks {
        {b0u0 trim1 b1d1 b1d2 b3 mode12 gain1 b2d0 b2d1}
        {b0 b3d gain1b m0x m1x b2u0}
        {b0d0 b0u1 trim2}
        {mode0}
        {b0d1 b0d2 b1u0 trim3}
        {mode1}
        {mode2 gain0b}
        {b1 gain0}
        {b1d0 b1u1 b2}
    }

    # each port drops to the floor on the gate lane of one column
    set ports {trim0 1 trim1 3 trim2 5 trim3 11 gain0 15 gain1 17}

    set pfet_top -1.75
    set well_bottom [expr {$pfet_top - $xgp_width - 0.65}]
    set nfet_top [expr {$well_bottom - 0.55}]
    set shift_top -2.5
    set vss_top [expr {min($nfet_top - $xgn_width - 0.25, $shift_top - $xmsh_width - 1.6)}]
    set vbshift_y [expr {$vss_top - 1.5}]
    set floor [expr {$vss_top - 2.5}]
    set step 2.2
    set first [expr {-([llength $columns] - 1) * $step / 2}]
    strap nwell [expr {$first - 1.1}] $well_bottom [expr {1.1 - $first}] -1.0
    set lanes {}
    set index 0
    foreach column $columns {
        foreach lane [mirror_column [expr {$first + $index * $step}] $column $pfet_top $nfet_top \
                $xgp_width $xgn_width $vss_top] {
            lassign $lane net x y
            dict lappend lanes $net [list $x $y]
        }
        incr index
    }

    set row 0
    foreach nets $decode_tracks {
        set y [expr {-1.47 - 0.64 * $row}]
        foreach net $nets {
            set xs {}
            foreach point [dict get $lanes $net] {
                lassign $point x from
                strap metal2 [expr {$x - 0.13}] [expr {min($from, $y) - 0.16}] \
                    [expr {$x + 0.13}] [expr {max($from, $y) + 0.16}]
                via_at via2 $x $y
                lappend xs $x
            }
            if {[dict exists $strap $net]} {
                set x [lindex [dict get $strap $net] 0]
                via_at via3 $x $y
                lappend xs $x
                dict lappend reach $net $y
            }
            set xs [lsort -real $xs]
            strap metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.17}] \
                [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.17}]
            dict unset lanes $net
        }
        incr row
    }
    foreach {net index} $ports {
        set x [expr {$first + $index * $step + 1.54}]
        strap metal2 [expr {$x - 0.13}] $floor [expr {$x + 0.13}] [expr {$nfet_top + 0.31}]
        strap metal2 [expr {$x - 0.15}] $floor [expr {$x + 0.15}] [expr {$floor + 0.3}]
        pin $net metal2 [expr {$x - 0.15}] $floor [expr {$x + 0.15}] [expr {$floor + 0.3}]
        dict unset lanes $net
    }
    if {[dict size $lanes]} {
        error "mirror: decode lanes without a track: [dict keys $lanes]"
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
    riser $x $vss_y
    via_at via3 $x $vss_y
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
            via_at via3 $x [expr {$row * $height + $supply}]
        }
        via_at via1 $x -0.7
        via_at via2 $x -0.7
        via_at via3 $x -0.7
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
