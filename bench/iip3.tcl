# TONES AND WINDOW
foreach name {tone_low tone_high tone_pin_dbm window_start window_stop} {
    set $name [value $log $name]
}
set lower_freq [expr {2 * $tone_low - $tone_high}]
set upper_freq [expr {2 * $tone_high - $tone_low}]

# INTERCEPT
# the worse of the two third-order intercepts of one run's differential output
proc intercept_of {path} {
    global tone_low tone_high tone_pin_dbm window_start window_stop lower_freq upper_freq
    lassign [measure::read_columns $path] times output
    set low [measure::tone $times $output $tone_low $window_start $window_stop]
    set high [measure::tone $times $output $tone_high $window_start $window_stop]
    set lower_product [measure::tone $times $output $lower_freq $window_start $window_stop]
    set upper_product [measure::tone $times $output $upper_freq $window_start $window_stop]
    set lower_fund [expr {($low ** 2 * $high) ** (1.0 / 3)}]
    set upper_fund [expr {($low * $high ** 2) ** (1.0 / 3)}]
    set lower [measure::intercept_dbm $tone_pin_dbm $lower_fund $lower_product 3]
    set upper [measure::intercept_dbm $tone_pin_dbm $upper_fund $upper_product 3]
    return [measure::worst_intercept [list $lower $upper]]
}

puts "iip3_dbm = [format %.2f [intercept_of [file join $dir iip3_output.txt]]]"
foreach mode {1 2} {
    puts "iip3_mode${mode}_dbm = [format %.2f [intercept_of [file join $dir iip3_output_mode$mode.txt]]]"
}

# COMMON-MODE SHIFT
lassign [measure::read_columns [file join $dir iip3_output.txt]] times output vcmfb
set shift [expr {1000 * [measure::shift_from_start $times $vcmfb $window_start $window_stop]}]
puts "vcmfb_shift_mv = [format %.3f $shift]"
