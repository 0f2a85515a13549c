# NOISE FIGURE AGAINST CODE
set typical [measure::tagged_rows $log trim_typical 3 16]
set corner [measure::tagged_rows $log trim_corner 2 16]
set codes [lsort -integer [dict keys $typical]]
set figures {}
set cg_noise {}
foreach step $codes {
    lassign [dict get $typical $step] vn cg
    lappend figures [measure::nf_added_db $vn 100.0]
    lappend cg_noise $cg
}
set channel [open [file join $dir nf_code.txt] w]
foreach step $codes {
    puts $channel "$step [measure::nf_added_db [lindex [dict get $corner $step] 0] 100.0] [lindex $figures $step]"
}
close $channel

set best_code [measure::lowest_key $codes $figures]
set best [lindex $figures $best_code]
set cancel_code [measure::lowest_key $codes $cg_noise]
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
