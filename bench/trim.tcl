proc trim_points {log tag columns} {
    set points [dict create]
    foreach line [regexp -all -line -inline "^$tag .*\$" $log] {
        set fields [lrange $line 1 end]
        if {[llength $fields] != $columns} {
            error "trim.tcl: garbled line: $line"
        }
        dict set points [lindex $fields 0] [lrange $fields 1 end]
    }
    if {[dict size $points] != 16} {
        error "trim.tcl: $tag has [dict size $points] of 16 codes"
    }
    return $points
}

# Ties go to the lower code.
proc lowest_code {codes values} {
    set best_code ""
    foreach step $codes value $values {
        if {$best_code eq "" || $value < $best_value} {
            set best_code $step
            set best_value $value
        }
    }
    return $best_code
}

# NOISE FIGURE AGAINST CODE
set typical [trim_points $log trim_typical 3]
set corner [trim_points $log trim_corner 2]
set codes [lsort -integer [dict keys $typical]]
set figures {}
set cg_noise {}
foreach step $codes {
    lassign [dict get $typical $step] vn cg
    lappend figures [measure::nf_added_db $vn 100.0]
    lappend cg_noise $cg
}
set best_code [lowest_code $codes $figures]
set best [lindex $figures $best_code]
set cancel_code [lowest_code $codes $cg_noise]
set picked [lindex $figures $code]
set picked_corner [measure::nf_added_db [lindex [dict get $corner $code] 0] 100.0]

puts "nf_excess_db = [expr {$picked - $best}]"
puts "nf_picked_db = $picked"
puts "nf_untrimmed_db = [expr {[lindex $figures 8] - $best}]"
puts "nf_drift_db = [expr {$picked_corner - $picked}]"
puts "best_code = $best_code"
puts "cancel_code = $cancel_code"
foreach step {0 8 15} {
    puts "nf_code${step}_db = [lindex $figures $step]"
}
