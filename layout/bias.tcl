# BIAS
# The decoupling capacitors stand in one row along the south side. Above them lie, from the south,
# the resistors laid along x, a vss rail on metal1, the nfet replicas, a channel of metal3 tracks,
# and the row of pfet copies of vbtail under the vdd rail. Each line leaves north on a metal4 strap
# that starts at its capacitor's top plates, but for vbcg and vbtail, which start at their tracks.

# An nfet or pfet in its guard ring. Strips of parity upper are strapped on metal2 along the top of
# the fingers and the others along the bottom, every gate contact is tied to a metal1 bar over the
# ring's left side with a metal2 pad at its middle, and the ring is brought up to metal1 on the
# side that faces its supply rail.
proc bias_mos {cell generator width length fingers upper} {
    load $cell -silent
    set finger [expr {double($width) / $fingers}]
    set tie [expr {[string match *pfet* $generator] ? "viagt" : "viagb"}]
    device $generator [list w $finger l $length nf $fingers $tie 100]
    lassign [ring_half] ring_x ring_y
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
    via_at via1 -$ring_x 0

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
    lassign [ring_half] ring_x ring_y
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
    via_at via2 $x $y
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
    set line_side 24.6      ;# xccg and xcca, four units each, and xccs, two
    set cfs_side 24.9       ;# xcfs, four units
    set csh_side 30         ;# xcsh, one unit

    # FLOOR PLAN
    set cap_top 28.0
    set resistor_y 31.5
    set rail_y 33.5
    set nfet_y 41.0
    set pfet_y 62.1
    set vdd_y 68.8
    set top 71.0
    set bias_tracks [dict create iref 48 rb 49 vbcg 50 vbtail 51 vbcs 52 csr 53 vbcas 54 vbshift 55]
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
    dict set caps bias_pair_cap [bias_cap bias_pair_cap $line_side 2 1]
    dict set caps bias_quad_cap [bias_cap bias_quad_cap $line_side 4 1]
    dict set caps bias_sink_cap [bias_cap bias_sink_cap $cfs_side 4 1]
    dict set caps bias_shift_cap [bias_cap bias_shift_cap $csh_side 1 1]

    load bias -silent

    # CAPACITORS
    # West to east xcfs, xccg, xccs, xcca and xcsh, by the west edges of their bottom plates. The
    # 30 um unit of xcsh is 5.1 um taller than the others and stands on the same south line, so
    # its bar lies above the common one, under the shift replica's resistor.
    set shift_rise [expr {$csh_side - $cfs_side}]
    foreach {cell west rise} [list bias_sink_cap 1.0 0 bias_quad_cap 114.64 0 bias_pair_cap 227.08 0 \
            bias_quad_cap 289.6 0 bias_shift_cap 402.04 $shift_rise] {
        lassign [dict get $caps $cell] plate_x height
        place $cell [expr {$west + $plate_x}] [expr {$cap_top + $rise - $height}]
        set east [expr {$west + 2 * $plate_x + 1.0}]
    }
    strap metal3 1.0 [expr {$cap_top + 1.0}] [expr {$east - 1.0}] [expr {$cap_top + 1.7}]

    # x of the vbcg tap, vss and iref
    set vbcg_stub 141.7
    set vss_x 174.16
    set iref_x 58.72

    # VSS RAIL
    strap metal1 0 $rail_y $east [expr {$rail_y + 1.0}]
    set rail_middle [expr {$rail_y + 0.5}]
    foreach x [list 64.52 $vss_x 288.1 400.54] {
        strap metal3 [expr {$x - 0.3}] [expr {$cap_top + 1.0}] [expr {$x + 0.3}] [expr {$rail_middle + 0.25}]
        riser $x $rail_middle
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
    via_at via2 $sink_x $resistor_y
    via_at via3 $sink_x $resistor_y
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
    via_at via1 207.0 $rail_middle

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
        via_at via1 [expr {$x + 2.0}] $vdd_middle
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
        via_at via3 $x [dict get $bias_tracks $net]
        dict lappend bias_reach $net $x
    }
    foreach {net x bottom} [list vbsink $sink_x [expr {$cap_top + 0.6}] \
            vbcg 110.0 [expr {[dict get $bias_tracks vbcg] - 0.3}] \
            vbcs 230.0 [expr {$cap_top + 0.6}] vbcas 345.0 [expr {$cap_top + 0.6}] \
            vbshift 425.0 [expr {$cap_top + $shift_rise + 0.6}] vbtail 385.0 [expr {[dict get $bias_tracks vbtail] - 0.3}]] {
        strap metal4 [expr {$x - 1.5}] $bottom [expr {$x + 1.5}] $top
        pin $net metal4 [expr {$x - 1.5}] [expr {$top - 1.0}] [expr {$x + 1.5}] $top
    }

    # xcfs covers the line at x = 110, so xccg meets vbcg at its track
    set y [dict get $bias_tracks vbcg]
    strap metal4 [expr {$vbcg_stub - 1.5}] [expr {$cap_top + 0.6}] [expr {$vbcg_stub + 1.5}] [expr {$y + 0.3}]
    via_at via3 $vbcg_stub $y
    dict lappend bias_reach vbcg $vbcg_stub

    # iref comes in from the south edge and runs north on metal2 under xcfs
    strap metal4 [expr {$iref_x - 1.5}] 0 [expr {$iref_x + 1.5}] 1.0
    pin iref metal4 [expr {$iref_x - 1.5}] 0 [expr {$iref_x + 1.5}] 1.0
    # the pad is as large as the macro's own stack here, which must clear xcfs by 1.34 um
    strap metal3 [expr {$iref_x - 0.4}] 0.1 [expr {$iref_x + 0.4}] 0.9
    via_at via3 $iref_x 0.5
    via_at via2 $iref_x 0.5
    bias_riser $iref_x 0.5 iref

    # vss from the rail's riser over xccg, above the bar of its top plates; vdd from its rail
    set x $vss_x
    via_at via3 $x [expr {$cap_top + 2.4}]
    strap metal4 [expr {$x - 2.0}] [expr {$cap_top + 2.0}] [expr {$x + 2.0}] $top
    pin vss metal4 [expr {$x - 2.0}] [expr {$top - 1.0}] [expr {$x + 2.0}] $top
    set x 268.0
    riser $x $vdd_middle
    via_at via3 $x $vdd_middle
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
