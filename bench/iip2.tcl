# TONES AND WINDOW
foreach name {tone_low tone_high tone_pin_dbm window_start window_stop} {
    set $name [value $log $name]
}
set tone_sum [expr {$tone_low + $tone_high}]

# OUTPUT AMPLITUDES
lassign [measure::read_columns [file join $dir iip2_output.txt]] times output vcmfb
set low [measure::tone $times $output $tone_low $window_start $window_stop]
set high [measure::tone $times $output $tone_high $window_start $window_stop]
set product [measure::tone $times $output $tone_sum $window_start $window_stop]

# INTERCEPT
set fund [expr {sqrt($low * $high)}]
puts "iip2_dbm = [format %.2f [measure::intercept_dbm $tone_pin_dbm $fund $product 2]]"

# COMMON-MODE SHIFT
set shift [expr {1000 * [measure::shift_from_start $times $vcmfb $window_start $window_stop]}]
puts "vcmfb_shift_mv = [format %.3f $shift]"
