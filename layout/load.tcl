# LOAD
# RL stands at the origin, outp at its top head and outn at its bottom, with its guard ring on
# vss. The decode lies in one row west of it and the two branches' transmission gates east of
# it, each branch's resistor halves above and below its gate. Every net leaves its device on a
# metal2 riser and runs on a metal3 track, outp and the gate lines to the north, outn and the
# supplies to the south.

# A MOS with gate rows at both ends of the fingers joined by a bar over the ring's left side, and
# strips of parity upper on a metal2 band along the top. With contact, the ring's right side
# carries metal1; with tie, it also joins the band of the even strips.
proc load_mos {cell generator width fingers upper band contact tie} {
    load $cell -silent
    set finger [expr {double($width) / $fingers}]
    set overrides [list w $finger l 0.15 nf $fingers]
    if {$contact} {
        lappend overrides viagr 100
    }
    device $generator $overrides
    lassign [ring_half] ring_x ring_y
    set pitch [finger_pitch 0.15]
    set half [expr {$finger / 2.0}]
    set last [expr {$fingers * $pitch / 2.0}]

    # gate rows and bar
    set row_end [expr {$last - $pitch / 2.0 + 0.145}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {$half + 0.16}] $row_end [expr {$half + 0.435}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {-$half - 0.435}] $row_end [expr {-$half - 0.16}]
    strap metal1 [expr {-$ring_x - 0.2}] [expr {-$half - 0.435}] [expr {-$ring_x + 0.2}] [expr {$half + 0.435}]

    mos_bands $fingers $pitch $half $band $upper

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
    return [dict create ring_x $ring_x ring_y $ring_y half $half]
}

# metal2 from y to a metal3 track, with via2 at the track
proc load_riser {x y track} {
    strap metal2 [expr {$x - 0.15}] [expr {min($y, $track)}] [expr {$x + 0.15}] [expr {max($y, $track)}]
    cmfb_stack $x $track 2 3
}

# A metal1 point (gate bar or ring side) up or down to a track
proc load_tap {x y track} {
    via_at via1 $x $y
    load_riser $x $y $track
}

proc draw_load {} {
    # DEVICE SIZES
    set rl_length 8.5           ;# xrl, w 1.41
    set a_length 2.05           ;# xra1 xra2, w 1.41
    set b_length 5.31           ;# xrb1 xrb2, w 1.41
    set a_nfet 300              ;# xsan, 30 fingers
    set a_pfet 200              ;# xsap, 20 fingers
    set b_nfet 150              ;# xsbn, 30 fingers
    set b_pfet 100              ;# xsbp, 20 fingers
    set gap 2.5                 ;# between ring centre lines

    # TRACKS
    set tracks [dict create outp 13.5 m0 14.7 m0b 15.9 m2 17.1 m2b 18.3 gain0 19.5 gain1 20.7 \
        outn -13.5 vss -14.7 vdd -15.9 d0 -17.1]
    set a_bar 8.0               ;# ra1 and, mirrored, ra2
    set b_bar 5.5               ;# rb1 and rb2

    # CHILD CELLS
    # rows: name cell generator width fingers upper band contact tie, then its nets as top band,
    # bottom band, gate, and the ring's net where it has a riser of its own
    set decode {
        xd0pa load_dp sky130_fd_pr__pfet_01v8 2 1 0 0.8 1 1 {{} d0 gain0 vdd}
        xd0pb load_dp_ring sky130_fd_pr__pfet_01v8 2 1 1 0.8 1 0 {m0 d0 gain1 vdd}
        xd0na load_dn sky130_fd_pr__nfet_01v8 1 1 1 0.4 1 1 {m0 vss gain0 {}}
        xd0nb load_dn sky130_fd_pr__nfet_01v8 1 1 1 0.4 1 1 {m0 vss gain1 {}}
        xd1p load_ip sky130_fd_pr__pfet_01v8 2 1 1 0.8 1 1 {m0b vdd m0 {}}
        xd1n load_dn sky130_fd_pr__nfet_01v8 1 1 1 0.4 1 1 {m0b vss m0 {}}
        xd2p load_ip sky130_fd_pr__pfet_01v8 2 1 1 0.8 1 1 {m2b vdd gain1 {}}
        xd2n load_dn sky130_fd_pr__nfet_01v8 1 1 1 0.4 1 1 {m2b vss gain1 {}}
        xd3p load_ip sky130_fd_pr__pfet_01v8 2 1 1 0.8 1 1 {m2 vdd m2b {}}
        xd3n load_dn sky130_fd_pr__nfet_01v8 1 1 1 0.4 1 1 {m2 vss m2b {}}
    }
    set switches [list \
        xsan load_an sky130_fd_pr__nfet_01v8 $a_nfet 30 1 2.0 1 0 {ra1 ra2 m0b vss} \
        xsap load_ap sky130_fd_pr__pfet_01v8 $a_pfet 20 1 2.0 1 0 {ra1 ra2 m0 vdd} \
        xsbp load_bp sky130_fd_pr__pfet_01v8 $b_pfet 20 1 2.0 1 0 {rb1 rb2 m2b vdd} \
        xsbn load_bn sky130_fd_pr__nfet_01v8 $b_nfet 30 1 2.0 1 0 {rb1 rb2 m2 vss}]
    set shapes [dict create]
    foreach {name cell generator width fingers upper band contact tie nets} [concat $decode $switches] {
        if {![dict exists $shapes $cell]} {
            dict set shapes $cell [load_mos $cell $generator $width $fingers $upper $band $contact $tie]
        }
    }
    part load_half_a sky130_fd_pr__res_high_po_1p41 [list l $a_length guard 0]
    part load_half_b sky130_fd_pr__res_high_po_1p41 [list l $b_length guard 0]
    set a_head [expr {($a_length - 0.16) / 2 + 1.08}]
    set b_head [expr {($b_length - 0.16) / 2 + 1.08}]

    # RL
    # The kit's generator clears the cell it draws in, so RL comes first and the parts after it.
    load load -silent
    device sky130_fd_pr__res_high_po_1p41 [list l $rl_length viagt 100 viagb 100]
    property FIXED_BBOX ""
    set rl_ring 1.27
    # Each head comes up to a metal2 pad: Magic's hierarchical extraction joins the macro's
    # straps to plain metal, not to metal drawn over a child's contact array.
    foreach {y net} {5.6 outp -5.6 outn} {
        via_at via1 0 $y
        strap metal2 -0.6 [expr {$y - 0.6}] 0.6 [expr {$y + 0.6}]
        load_riser 0 $y [dict get $tracks $net]
    }
    load_tap -0.9 -6.9 [dict get $tracks vss]

    # PLACEMENT
    # decode westwards from RL, switches eastwards
    set x [expr {-$rl_ring - $gap}]
    set west 0
    foreach {name cell generator width fingers upper band contact tie nets} [lreverse_rows $decode 10] {
        set ring [dict get $shapes $cell ring_x]
        set x [expr {$x - $ring}]
        place $cell $x 0
        load_terminals $x [dict get $shapes $cell] $nets $tracks
        set west [expr {$x - $ring}]
        set x [expr {$x - $ring - $gap}]
    }
    set x [expr {$rl_ring + $gap}]
    set centres [dict create]
    foreach {name cell generator width fingers upper band contact tie nets} $switches {
        set ring [dict get $shapes $cell ring_x]
        set x [expr {$x + $ring}]
        place $cell $x 0
        dict set centres $name $x
        load_terminals $x [dict get $shapes $cell] $nets $tracks
        set east [expr {$x + $ring}]
        set x [expr {$x + $ring + $gap}]
    }

    # BRANCHES
    # each gate's bands meet on metal3 bars, and the halves stand in the gap between its devices
    foreach {nfet pfet bar head part} [list xsan xsap $a_bar $a_head load_half_a xsbn xsbp $b_bar $b_head load_half_b] {
        set x1 [dict get $centres $nfet]
        set x2 [dict get $centres $pfet]
        set middle [expr {($x1 + $x2) / 2 + ($x1 < $x2 ? 1 : -1) * ([dict get $shapes [load_cell_of $switches $nfet] ring_x] - [dict get $shapes [load_cell_of $switches $pfet] ring_x]) / 2}]
        foreach side {1 -1} net {outp outn} {
            set y [expr {$side * $bar}]
            strap metal3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.25}]
            foreach device [list $x1 $x2] {
                set band [expr {$side * ([dict get $shapes [load_cell_of $switches $nfet] half] - 1.0)}]
                load_riser $device $band $y
            }
            place $part $middle [expr {$side * ($bar + $head)}]
            cmfb_stack $middle $y 1 3
            set outer [expr {$side * ($bar + 2 * $head)}]
            cmfb_stack $middle $outer 1 2
            load_riser $middle $outer [dict get $tracks $net]
        }
    }

    # TRACKS
    set west [expr {$west - 1.5}]
    set east [expr {$east + 1.0}]
    dict for {net y} $tracks {
        strap metal3 $west [expr {$y - 0.3}] $east [expr {$y + 0.3}]
    }

    # PINS
    pin outp metal1 -0.6 5.0 0.6 6.2
    pin outn metal1 -0.6 -6.2 0.6 -5.0
    pin vss metal1 -1.2 6.8 1.2 7.0
    foreach net {gain0 gain1 vdd} {
        set y [dict get $tracks $net]
        pin $net metal3 $west [expr {$y - 0.3}] [expr {$west + 1.0}] [expr {$y + 0.3}]
    }
    write_cell load
}

# Rows of a flat list of count fields each, last row first
proc lreverse_rows {rows count} {
    set reversed {}
    for {set start [expr {[llength $rows] - $count}]} {$start >= 0} {incr start -$count} {
        lappend reversed {*}[lrange $rows $start [expr {$start + $count - 1}]]
    }
    return $reversed
}

proc load_cell_of {rows name} {
    return [lindex $rows [expr {[lsearch -exact $rows $name] + 1}]]
}

# Risers of one device at x: top band north, bottom band south, the gate bar and the ring side
# to their tracks on either side
proc load_terminals {x shape nets tracks} {
    lassign $nets top bottom gate ring
    set half [dict get $shape half]
    set ring_x [dict get $shape ring_x]
    set reach [expr {min($half, 1.0)}]
    if {[dict exists $tracks $top]} {
        load_riser $x [expr {$half - $reach / 2}] [dict get $tracks $top]
    }
    if {[dict exists $tracks $bottom]} {
        load_riser $x [expr {$reach / 2 - $half}] [dict get $tracks $bottom]
    }
    load_tap [expr {$x - $ring_x}] 0 [dict get $tracks $gate]
    if {$ring ne ""} {
        load_tap [expr {$x + $ring_x}] [expr {-min($half, 0.6)}] [dict get $tracks $ring]
    }
}
