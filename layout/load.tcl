# LOAD
# RL stands at the origin, outp at its top head and outn at its bottom, with its guard ring on
# vss. Branch A's transmission gate stands east of it and branch B's west, nfets nearest RL,
# each branch's resistor halves above and below the gap between its two devices. The decode lies
# under the branches, each gate's pfet over its nfet. Every net leaves its device on a metal2
# riser and runs on a metal3 track: the switches' gates and rings go down to the tracks under
# the branches, and the decode's outputs to the tracks between its rows. Links in the gaps
# between the decode's columns join the two groups. Nothing stands north of RL, where the macro
# takes vss up from the ring's top line.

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
    set a_length 5.1            ;# xra1 xra2, w 1.41
    set b_length 1.9            ;# xrb1 xrb2, w 1.41
    set a_nfet 76               ;# xsan, 8 fingers
    set a_pfet 50               ;# xsap, 5 fingers
    set b_nfet 38               ;# xsbn, 4 fingers
    set b_pfet 27               ;# xsbp, 3 fingers
    set gap 2.5                 ;# between ring centre lines
    set bar 8.0                 ;# inner heads of the halves, above and below the gates
    set feed 5.6                ;# RL's heads
    set band_reach 3.75         ;# band risers of the switches, inside every band

    # TRACKS
    # under the branches, between the decode's rows and under its nfet row; a switch gate line
    # has a track in each of the first two groups
    set tracks [dict create m2b -17.0 m2 -18.2 m0b -19.4 m0 -20.6 vss -21.8 vdd -23.0 \
        d0 -29.0 m0_decode -30.2 m0b_decode -31.4 m2b_decode -32.6 m2_decode -33.8 \
        gain0 -35.0 gain1 -36.2 vss_decode -41.2]
    set pfet_row -26.0
    set nfet_row -38.7
    set south -42.0

    # CHILD CELLS
    # switches: name cell generator width fingers, then its nets as top band, bottom band, gate
    # and ring
    set switches [list \
        xsan load_an sky130_fd_pr__nfet_01v8 $a_nfet 8 {ra1 ra2 m0b vss} \
        xsap load_ap sky130_fd_pr__pfet_01v8 $a_pfet 5 {ra1 ra2 m0 vdd} \
        xsbp load_bp sky130_fd_pr__pfet_01v8 $b_pfet 3 {rb1 rb2 m2b vdd} \
        xsbn load_bn sky130_fd_pr__nfet_01v8 $b_nfet 4 {rb1 rb2 m2 vss}]
    set shapes [dict create]
    foreach {name cell generator width fingers nets} $switches {
        dict set shapes $cell [ringed_mos $cell $generator $width 0.15 $fingers 1 2.0 0 1]
    }
    # decode: one column a gate, its pfet over its nfet; pfet sources on top, nfet sources below
    dict set shapes load_dp [ringed_mos load_dp sky130_fd_pr__pfet_01v8 2 0.15 1 0 0.8 1 1]
    dict set shapes load_dp_ring [ringed_mos load_dp_ring sky130_fd_pr__pfet_01v8 2 0.15 1 1 0.8 0 1]
    dict set shapes load_dn [ringed_mos load_dn sky130_fd_pr__nfet_01v8 1 0.15 1 1 0.4 1 1]
    set decode {
        load_dp {vdd d0 gain0 {}} load_dn {m0_decode vss_decode gain0 {}}
        load_dp_ring {m0 d0 gain1 vdd} load_dn {m0_decode vss_decode gain1 {}}
        load_dp {vdd m0b_decode m0_decode {}} load_dn {m0b_decode vss_decode m0_decode {}}
        load_dp {vdd m2b_decode gain1 {}} load_dn {m2b_decode vss_decode gain1 {}}
        load_dp {vdd m2_decode m2b_decode {}} load_dn {m2_decode vss_decode m2b_decode {}}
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
    foreach y [list $feed -$feed] {
        via_at via1 0 $y
        strap metal2 -0.6 [expr {$y - 0.6}] 0.6 [expr {$y + 0.6}]
        cmfb_stack 0 $y 2 3
    }
    load_tap -0.9 -6.9 [dict get $tracks vss]

    # BRANCHES
    # A east of RL and B west of it, the nfets beside RL; each column's halves stand above and
    # below the gap between its two devices
    set ring_an [dict get $shapes load_an ring_x]
    set ring_ap [dict get $shapes load_ap ring_x]
    set ring_bn [dict get $shapes load_bn ring_x]
    set ring_bp [dict get $shapes load_bp ring_x]
    set x_an [expr {$rl_ring + $gap + $ring_an}]
    set x_ap [expr {$x_an + $ring_an + $gap + $ring_ap}]
    set x_bn [expr {-$rl_ring - $gap - $ring_bn}]
    set x_bp [expr {$x_bn - $ring_bn - $gap - $ring_bp}]
    set centres [dict create xsan $x_an xsap $x_ap xsbn $x_bn xsbp $x_bp]
    foreach {name cell generator width fingers nets} $switches {
        set x [dict get $centres $name]
        place $cell $x 0
        load_terminals $x 0 [dict get $shapes $cell] $nets $tracks
    }
    set columns [list \
        $x_an $x_ap [expr {$x_an + $ring_an + $gap / 2}] $a_head load_half_a \
        $x_bp $x_bn [expr {$x_bp + $ring_bp + $gap / 2}] $b_head load_half_b]
    foreach {left right middle head part} $columns {
        # the output line runs beside the halves, clear of the left device's ring riser
        set line [expr {$middle - $gap / 2 + 0.6}]
        foreach side {1 -1} {
            # bands to the inner head
            set y [expr {$side * $bar}]
            strap metal3 [expr {$left - 0.25}] [expr {$y - 0.25}] [expr {$right + 0.25}] [expr {$y + 0.25}]
            foreach device [list $left $right] {
                load_riser $device [expr {$side * $band_reach}] $y
            }
            place $part $middle [expr {$side * ($bar + $head)}]
            cmfb_stack $middle $y 1 3

            # outer head to RL's head
            set outer [expr {$side * ($bar + 2 * $head)}]
            cmfb_stack $middle $outer 1 2
            strap metal2 [expr {$line - 0.15}] [expr {$outer - 0.25}] $middle [expr {$outer + 0.25}]
            strap metal2 [expr {$line - 0.15}] [expr {min($outer, $side * $feed)}] [expr {$line + 0.15}] \
                [expr {max($outer, $side * $feed)}]
            cmfb_stack $line [expr {$side * $feed}] 2 3
            strap metal3 [expr {min(0, $line)}] [expr {$side * $feed - 0.3}] [expr {max(0, $line)}] \
                [expr {$side * $feed + 0.3}]
        }
    }

    # DECODE
    # gate lines run from the pfet's gate to the nfet's; the links between the two track groups
    # and to the south edge pass in the gaps between the columns
    set pitch [expr {2 * [dict get $shapes load_dp ring_x] + $gap}]
    set x [expr {1.5 - 2 * $pitch}]
    set gates {}
    foreach {pcell pnets ncell nnets} $decode {
        place $pcell $x $pfet_row
        place $ncell $x $nfet_row
        load_terminals $x $pfet_row [dict get $shapes $pcell] $pnets $tracks
        load_terminals $x $nfet_row [dict get $shapes $ncell] $nnets $tracks
        set gate_x [expr {$x - [dict get $shapes $pcell ring_x]}]
        strap metal2 [expr {$gate_x - 0.15}] $nfet_row [expr {$gate_x + 0.15}] $pfet_row
        lappend gates $gate_x
        set x [expr {$x + $pitch}]
    }
    # each link clear of the risers that come down from the branches
    set links {vdd -8.5 m2b -4.8 m2 -0.1 m0b 2.9 m0 7.4 vss 12.5}
    foreach {net x} $links {
        if {$net eq "vdd"} {
            set end $south
        } else {
            set end [dict get $tracks ${net}_decode]
        }
        load_riser $x $end [dict get $tracks $net]
        if {$net ne "vdd"} {
            cmfb_stack $x $end 2 3
        }
    }

    # TRACKS
    set west [expr {$x_bp - [dict get $shapes load_bp ring_x] - 0.5}]
    set east [expr {$x_ap + [dict get $shapes load_ap ring_x] + 0.5}]
    dict for {net y} $tracks {
        strap metal3 $west [expr {$y - 0.3}] $east [expr {$y + 0.3}]
    }

    # PINS
    pin outp metal1 -0.6 5.0 0.6 6.2
    pin outn metal1 -0.6 -6.2 0.6 -5.0
    pin vss metal1 -1.2 6.8 1.2 7.0
    foreach {net x} [list vdd -8.5 gain0 [lindex $gates 0] gain1 [lindex $gates 1]] {
        strap metal2 [expr {$x - 0.15}] $south [expr {$x + 0.15}] $nfet_row
        strap metal2 [expr {$x - 0.3}] $south [expr {$x + 0.3}] [expr {$south + 0.6}]
        pin $net metal2 [expr {$x - 0.3}] $south [expr {$x + 0.3}] [expr {$south + 0.6}]
    }
    write_cell load
}

# Risers of one device at (x, y): top band north, bottom band south, the gate bar and the ring
# side to their tracks on either side
proc load_terminals {x y shape nets tracks} {
    lassign $nets top bottom gate ring
    set half [dict get $shape half]
    set ring_x [dict get $shape ring_x]
    set reach [expr {min($half, 1.0)}]
    if {[dict exists $tracks $top]} {
        load_riser $x [expr {$y + $half - $reach / 2}] [dict get $tracks $top]
    }
    if {[dict exists $tracks $bottom]} {
        load_riser $x [expr {$y + $reach / 2 - $half}] [dict get $tracks $bottom]
    }
    load_tap [expr {$x - $ring_x}] $y [dict get $tracks $gate]
    if {$ring ne ""} {
        load_tap [expr {$x + $ring_x}] [expr {$y - min($half, 0.6)}] [dict get $tracks $ring]
    }
}
