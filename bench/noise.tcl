lassign [measure::read_columns [file join $dir noise_input.txt]] frequency noise
set figures {}
foreach vn $noise {
    lappend figures [measure::nf_added_db $vn 100.0]
}
set channel [open [file join $dir noise_figure.txt] w]
foreach f $frequency nf $figures {
    puts $channel "$f $nf"
}
close $channel

puts "nf_max_db = [measure::band_extreme max $frequency $figures 100e6 862e6]"
puts "nf_min_db = [measure::band_extreme min $frequency $figures 100e6 862e6]"
puts "nf_100mhz_db = [lindex $figures 0]"
puts "nf_862mhz_db = [lindex $figures end]"

# GAIN MODES
foreach mode {1 2} {
    lassign [measure::read_columns [file join $dir noise_input_mode$mode.txt]] frequency noise
    set figures [lmap vn $noise {measure::nf_added_db $vn 100.0}]
    puts "nf_mode${mode}_max_db = [measure::band_extreme max $frequency $figures 100e6 862e6]"
}
