source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable codes 16
    variable rin_low 20.0
    variable rin_high 1000.0
}

# ROW CHECKS

proc trim::CheckRow {fields} {
    variable codes
    if {[llength $fields] != 5} {
        error "expected 5 fields (code gt_re gt_im gc_re gc_im), found [llength $fields]"
    }
    set text [lindex $fields 0]
    if {![regexp {^[0-9]+$} $text] || [scan $text %d code] != 1 || $code >= $codes} {
        error "code is not an integer 0 to [expr {$codes - 1}]: \"$text\""
    }
    set row [list $code]
    foreach name {gt_re gt_im gc_re gc_im} text [lrange $fields 1 end] {
        lappend row [measure::Number $text "code $code $name"]
    }
    return $row
}

# TABLE FILE

proc trim::read_table {path} {
    set text [measure::read_text $path read_table]

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[catch {CheckRow $fields} row]} {
            error "read_table: $path line $line_number: $row"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "read_table: $path holds no rows"
    }
    return $rows
}

# RATIOS

proc trim::ratios {rows} {
    set result {}
    foreach fields $rows {
        if {[catch {CheckRow $fields} row]} {
            error "ratios: $row"
        }
        lassign $row code gt_re gt_im gc_re gc_im
        set gc [expr {hypot($gc_re, $gc_im)}]
        if {$gc == 0} {
            error "ratios: code $code has |Gc| = 0, so its ratio is not finite"
        }
        lappend result [list $code [expr {hypot($gt_re - $gc_re, $gt_im - $gc_im) / $gc}]]
    }
    return [lsort -integer -index 0 $result]
}

# PICK

proc trim::pick {rows rin rs} {
    variable codes
    variable rin_low
    variable rin_high
    set rin [measure::Number $rin "pick: Rin"]
    set rs [measure::Number $rs "pick: Rs"]
    if {$rs <= 0} {
        error "pick: Rs must be above 0 ohm, not $rs"
    }
    if {$rin < $rin_low || $rin > $rin_high} {
        error "pick: Rin $rin ohm is outside $rin_low to $rin_high ohm"
    }

    # code set
    set count [dict create]
    foreach fields $rows {
        if {[catch {CheckRow $fields} row]} {
            error "pick: $row"
        }
        lassign $row code gt_re gt_im gc_re gc_im
        dict incr count $code
        dict set gc_of $code [expr {hypot($gc_re, $gc_im)}]
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $count $code]} {
            error "pick: code $code is missing"
        }
        if {[dict get $count $code] > 1} {
            error "pick: code $code appears [dict get $count $code] times"
        }
    }

    # ratio checks
    set ratios [ratios $rows]
    foreach pair $ratios {
        lassign $pair code ratio
        if {$ratio <= 0} {
            error "pick: code $code has ratio $ratio; Gt equals Gc, so the test switch did not act"
        }
        if {!($ratio < Inf)} {
            error "pick: code $code has a ratio that is not finite"
        }
        dict set ratio_of $code $ratio
    }

    # Reversed trim bits or a dead mirror show as |Gc| falling or flat between codes.
    for {set code 1} {$code < $codes} {incr code} {
        set below [dict get $gc_of [expr {$code - 1}]]
        if {[dict get $gc_of $code] <= $below} {
            error "pick: |Gc| does not rise with the code: code $code has [dict get $gc_of $code], code [expr {$code - 1}] has $below"
        }
    }

    # span direction
    set last [expr {$codes - 1}]
    set high [dict get $ratio_of 0]
    set low [dict get $ratio_of $last]
    if {$low >= $high} {
        error "pick: ratios do not fall from code 0 ($high) to code $last ($low)"
    }

    # nearest code
    # A target beyond the span takes the end code, the nearest one, as the ratio rule reads. Mismatch
    # puts fast-process parts there, below code 15.
    set target [expr {$rin / $rs}]
    set best ""
    foreach pair $ratios {
        lassign $pair code ratio
        set distance [expr {abs($ratio - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}
