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

# Half sizes of the guard ring's centre line. The generator leaves the ring in FIXED_BBOX, which
# is cleared so that the cell keeps its drawn bounding box.
proc ring_half {} {
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    property FIXED_BBOX ""
    set scale [expr {2.0 * [um 1]}]
    return [list [expr {($x2 - $x1) / $scale}] [expr {($y2 - $y1) / $scale}]]
}

# A via of the given kind centred at (x, y). The metal below is stretched along the lane or
# track that it lands on (y for via1 and via2, x for via3), the metal above just covers it.
proc via_at {kind x y} {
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

# metal1 up to metal3
proc riser {x y} {
    via_at via1 $x $y
    via_at via2 $x $y
    strap metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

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

# A MOS whose gate contacts are joined by a row along each end of the fingers and a bar over
# the ring's left side. Strips of parity upper go to a metal2 band along the top of the fingers
# and the others to one along the bottom. With tie, the ring's right side is contacted and
# joined to the band of the even strips, which hold the source; contact alone contacts it.
proc ringed_mos {cell generator width length fingers upper band tie {contact ""}} {
    load $cell -silent
    set finger [expr {double($width) / $fingers}]
    set overrides [list w $finger l $length nf $fingers]
    if {$contact eq ""} {
        set contact $tie
    }
    if {$contact} {
        lappend overrides viagr 100
    }
    device $generator $overrides
    lassign [ring_half] ring_x ring_y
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
