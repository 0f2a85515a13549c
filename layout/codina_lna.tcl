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

# Direction and use of each port, which the LEF carries to the chip's place and route; every
# port not named here is a static CMOS input
set port_kinds {
    vdd {inout power} vss {inout ground}
    inp {input analog} inn {input analog} iref {input analog}
    outp {output analog} outn {output analog}
}

# A port of the macro on its edge
proc edge_port {net layer x1 y1 x2 y2 index} {
    strap $layer $x1 $y1 $x2 $y2
    area $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
    set kind {input signal}
    if {[dict exists $::port_kinds $net]} {
        set kind [dict get $::port_kinds $net]
    }
    port $net class [lindex $kind 0]
    port $net use [lindex $kind 1]
}

# Bias channel tracks between the mirror and the bias cell: vss on metal4, the rest on metal3.
# Lines reach them from above on metal2 and from the bias cell below on metal4.
set channel_top -137.5
set bias_channel {vss -139.0 vbcs -141.0 vbcas -142.5 vbsink -144.0 vbcg -145.5 vbshift -147.0
    vbtail -148.5 test -150.0 trim0 -151.5 trim1 -153.0 trim2 -154.5 trim3 -156.0 gain0 -157.5 gain1 -159.0}
set ring_north 145.0
set ring_south -240.0
set ring_west -22.8
set ring_east 619.5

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
    set west $::ring_west
    set cs_x 258.7
    set cg_x 280.25
    set mirror_x 353.7
    set load_x 511.0
    set cmfb_x 569.0
    set placement [list \
        cs_pair 270 $cs_x 0 cs \
        cg_pair 90v $cg_x 0 cg \
        mirror 90v $mirror_x 0 mir \
        load 0 $load_x 0 load \
        cmfb 0 $cmfb_x 0 cm \
        bias 0 148.0 -232.0 bias]
    foreach {cell orientation x y id} $placement {
        dict set ::boxes $id [macro_use $cell $orientation $x $y $id]
    }

    # channel A and B tracks
    set vss_a 260.0          ;# vss spine, metal4
    set ground_a 263.0       ;# the CG pair's vss up to metal4
    set vbcas_a 264.5        ;# metal2
    set gain1_a 261.2        ;# metal2
    set gain0_a 262.2        ;# metal2
    set vdd_a 262.7          ;# the CS pair's vdd, metal3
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
        edge_port $net metal3 $west [expr {$y - 1.0}] [expr {$west + 9.0}] [expr {$y + 1.0}] [expr {$side < 0 ? 1 : 2}]
        macro_stack 3 4 [expr {$west + 8.5}] $y 0.6
        strap metal4 [expr {$west + 8.0}] [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
        macro_stack 4 5 [expr {$west + 10.0}] $y
        route metal5 2.0 [list [expr {$west + 10.0}] $y [expr {$west + 10.0}] [expr {$side * $input_y}] $input_a [expr {$side * $input_y}]]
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
    set sense_x 529.5          ;# dp and dn legs, metal4
    set out_x 533.0            ;# outp and outn legs, metal5
    foreach {net side port} {outn -1 dn outp 1 dp} {
        lassign [macro_centre cm $net] pin_x pin_y
        route metal5 3.0 [list [expr {$load_x + 4.0}] [expr {$side * $output_y}] $out_x [expr {$side * $output_y}]]
        route metal5 2.0 [list $out_x [expr {$side * $output_y}] $out_x $pin_y]
        macro_stack 3 5 $out_x $pin_y
        route metal3 0.6 [list $out_x $pin_y $pin_x $pin_y]
    }
    foreach {net side port} {dp -1 dp dn 1 dn} {
        lassign [macro_centre mir $net] strap_x strap_y
        lassign [macro_centre cm $port] pin_x pin_y
        # under the mirror's metal5 supply strap on metal4, over the load's vss strap on metal5
        route metal5 2.0 [list $strap_x $strap_y 480.0 $strap_y]
        macro_stack 4 5 480.0 $strap_y
        route metal4 1.0 [list 480.0 $strap_y 495.0 $strap_y]
        macro_stack 4 5 495.0 $strap_y
        route metal5 2.0 [list 495.0 $strap_y $sense_x $strap_y]
        macro_stack 4 5 $sense_x $strap_y
        route metal4 1.0 [list $sense_x $strap_y $sense_x $pin_y $pin_x $pin_y]
    }
    lassign [macro_pin cm vcmfb] - x1 y1 x2 y2
    lassign [macro_pin cm vcmgate] - gate_x1 gate_y1 gate_x2 gate_y2
    strap metal3 $x1 $y1 $x2 $gate_y2
    name_net vcmfb metal3 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    lassign [macro_centre cm vbtail] x y
    route metal3 0.6 [list $x $y $x $::channel_top]
    set vbtail_x $x
    name_net vbtail metal3 $x [expr {$y - 5.0}]
    set cmfb_gain {}
    foreach net {gain1 gain0} {
        lassign [macro_centre cm $net] x y
        route metal3 0.6 [list $x $y $x $::channel_top]
        dict set cmfb_gain $net $x
    }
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
        route metal5 2.0 [list $out_x [expr {$side * $output_y}] $out_x $y \
            [expr {$::ring_east - 10.0}] $y]
        macro_stack 3 5 [expr {$::ring_east - 10.0}] $y
        edge_port $net metal3 [expr {$::ring_east - 10.0}] [expr {$y - 1.0}] $::ring_east [expr {$y + 1.0}] $index
    }

    # CS AND CG BIAS, TEST, VSS
    # each line leaves its pin on its own layer and turns south in channel A (vbcg in channel
    # B) to the bias channel
    lassign [macro_pin cs vbcas] - x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    route metal2 [expr {$y2 - $y1}] [list $x1 $y $vbcas_a $y]
    route metal2 0.6 [list $vbcas_a $y $vbcas_a $::channel_top]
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

    # The CS pair's gain lines turn south west of the other lines, the southern pin on the
    # inner track. Its vdd feeds the dump diode, up to 6 mA in mode 2, so it runs 2 um wide on
    # metal3 to the bias channel's edge and on metal5 to the bias cell's vdd line.
    foreach {net track} [list gain1 $gain1_a gain0 $gain0_a] {
        lassign [macro_pin cs $net] - x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        route metal2 [expr {$y2 - $y1}] [list $x1 $y $track $y]
        route metal2 0.3 [list $track $y $track $::channel_top]
    }
    lassign [macro_pin cs vdd] - x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    route metal3 [expr {$y2 - $y1}] [list $x1 $y $vdd_a $y]
    route metal3 2.0 [list $vdd_a $y2 $vdd_a $::channel_top]
    macro_stack 3 5 $vdd_a $::channel_top 1.2
    lassign [macro_centre bias vdd] bias_vdd_x
    route metal5 2.0 [list $vdd_a $::channel_top $bias_vdd_x $::channel_top]
    name_net vdd metal3 $vdd_a -20.0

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
    # trim and gain lines, vbshift and vss leave the mirror's west edge and turn south in channel
    # B, the southmost pin on the track nearest the mirror, so that no line crosses another
    foreach net {gain1 gain0 trim3 trim2 trim1 trim0} track {338.5 339.5 340.5 341.5 342.5 343.5} {
        lassign [macro_pin mir $net] - x1 y1 x2 y2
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

    # the load's gain lines drop straight to the bias channel
    set load_gain {}
    foreach net {gain1 gain0} {
        lassign [macro_centre load $net] x y
        route metal2 0.6 [list $x $y $x $::channel_top]
        dict set load_gain $net $x
    }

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
    # the gain lines run the whole channel, from the edge ports to each block that decodes them
    foreach {net layer x port_x index} [list gain0 metal2 339.5 137.0 13 gain1 metal2 338.5 140.0 14 \
            gain0 metal2 $gain0_a 137.0 0 gain1 metal2 $gain1_a 140.0 0 \
            gain0 metal3 [dict get $cmfb_gain gain0] 137.0 0 gain1 metal3 [dict get $cmfb_gain gain1] 140.0 0 \
            gain0 metal2 [dict get $load_gain gain0] 137.0 0 gain1 metal2 [dict get $load_gain gain1] 140.0 0] {
        channel_line $net $layer $x $port_x
        if {$index} {
            channel_port $net $port_x $index
        }
    }
    channel_rise vss
    lassign [macro_pin bias iref] - x1 y1 x2 y2
    # the sink filter's MIM stands 1.4 um above the pin, so metal4 leaves it southward and the
    # metal3 of the via stack stays clear of the plate
    set x [expr {($x1 + $x2) / 2}]
    set drop [expr {$y1 - 0.8}]
    route metal4 1.0 [list $x [expr {($y1 + $y2) / 2}] $x $drop]
    macro_stack 3 4 $x $drop 0.6
    route metal3 1.0 [list $x $drop $x [expr {$::ring_south + 1.0}]]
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
        strap $layer [expr {$::ring_west + 2.0}] [expr {$::ring_south + 2.0}] [expr {$::ring_west + 6.0}] [expr {$::ring_north - 2.0}]
        strap $layer [expr {$::ring_east - 6.0}] [expr {$::ring_south + 2.0}] [expr {$::ring_east - 2.0}] [expr {$::ring_north - 2.0}]
        strap $layer [expr {$::ring_west + 2.0}] [expr {$::ring_south + 2.0}] [expr {$::ring_east - 2.0}] [expr {$::ring_south + 6.0}]
        strap $layer [expr {$::ring_west + 2.0}] [expr {$::ring_north - 6.0}] [expr {$::ring_east - 2.0}] [expr {$::ring_north - 2.0}]
    }
    route metal4 1.0 [list $vss_a [dict get $::bias_channel vss] [expr {$::ring_west + 4.0}] [dict get $::bias_channel vss] \
        [lindex [macro_centre bias vss] 0] [dict get $::bias_channel vss]]
    edge_port vss metal4 [expr {$::ring_west + 2.0}] [expr {$::ring_north - 6.0}] [expr {$::ring_west + 6.0}] [expr {$::ring_north - 2.0}] 6
    edge_port vdd metal5 [expr {$::ring_west + 2.0}] [expr {$::ring_north - 6.0}] [expr {$::ring_west + 6.0}] [expr {$::ring_north - 2.0}] 5

    # the load's guard ring up to the north side of the ring
    lassign [macro_pin load vss] - x1 y1 x2 y2
    route metal1 0.4 [list $load_x $y1 $load_x 12.5]
    macro_stack 1 4 $load_x 12.5
    route metal4 1.0 [list $load_x 12.5 $load_x [expr {$::ring_north - 4.0}]]

    # the load's vdd feeds only its decode, so a metal2 line takes it to the mirror's supply strap
    lassign [macro_centre load vdd] x y
    route metal2 0.6 [list $x $y $x -46.0 492.0 -46.0]
    macro_stack 2 5 492.0 -46.0
    route metal5 2.0 [list 492.0 -46.0 $supply_x -46.0]


    # OUTLINE
    property FIXED_BBOX "[um $::ring_west] [um $::ring_south] [um $::ring_east] [um $::ring_north]"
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

# The macro as a hierarchy, one .subckt a cell, whose top cell gives the instances' nets, and
# the same macro flattened, whose capacitors give the routes. This runs as a second pass
# (EXTRACT in the environment) on the cells that the drawing pass saved under build/layout/mag,
# because ext2spice leaves out the cells that the kit's generators drew in the same session,
# the load among them.
proc extract_codina_lna {} {
    global output_dir
    set folder [file join $output_dir hierarchy]
    file delete -force $folder
    file mkdir $folder
    cd $folder
    addpath [file join $output_dir mag]
    load codina_lna -silent
    flatten codina_lna_flat
    foreach {cell hierarchy} {codina_lna on codina_lna_flat off} {
        load $cell -silent
        select top cell
        extract all
        ext2spice hierarchy $hierarchy
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice format ngspice
        ext2spice -o $cell.spice
    }
}
