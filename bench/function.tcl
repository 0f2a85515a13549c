namespace eval function {
    variable tone_hz 100e6
    variable window_periods 20
    variable settle_band 1e-3
    variable startup_fraction 0.9
}

# WAVEFORMS
set columns [measure::read_columns [file join $dir function.data]]
if {[llength $columns] != 5} {
    error "function.tcl: function.data has [llength $columns] columns, not 5"
}
lassign $columns times current vcmfb input output

# WINDOW
# the last whole periods of the run
set period [expr {1.0 / $function::tone_hz}]
set window_end [lindex $times end]
set window_start [expr {$window_end - $function::window_periods * $period}]

# COMMON-MODE SETTLING
# Settled from the end of the last period whose mean lies beyond the band around the
# window's; times count from the start of the supply ramp.
set means [measure::period_means $times $vcmfb $period]
if {[llength $means] <= $function::window_periods} {
    error "function.tcl: the run holds [llength $means] periods, no more than the window"
}
set window_means [lrange $means end-[expr {$function::window_periods - 1}] end]
set vcmfb_final [expr {[tcl::mathop::+ {*}$window_means] / $function::window_periods}]
set vcmfb_drift [expr {[lindex $window_means end] - [lindex $window_means 0]}]
set settle_time $period
for {set i [expr {[llength $means] - 1}]} {$i >= 0} {incr i -1} {
    if {abs([lindex $means $i] - $vcmfb_final) > $function::settle_band} {
        set settle_time [expr {($i + 1) * $period}]
        break
    }
}
if {$settle_time > $window_start} {
    error "function.tcl: v(xlna.vcmfb) is still beyond $function::settle_band V of $vcmfb_final V at [expr {$settle_time * 1e9}] ns, inside the window"
}

# POWER-UP
# start-up ends when the supply current first reaches 90% of its settled value
set current_means [measure::period_means $times $current $period]
set current_final [expr {[tcl::mathop::+ {*}[lrange $current_means end-[expr {$function::window_periods - 1}] end]] / $function::window_periods}]
if {$current_final <= 0} {
    error "function.tcl: the settled supply current is $current_final A"
}
set startup_time [measure::first_reach $times $current [expr {$function::startup_fraction * $current_final}]]

# GAIN
set input_amplitude [measure::tone $times $input $function::tone_hz $window_start $window_end]
set output_amplitude [measure::tone $times $output $function::tone_hz $window_start $window_end]
if {$input_amplitude <= 0 || $output_amplitude <= 0} {
    error "function.tcl: tone amplitudes $input_amplitude V in and $output_amplitude V out"
}

puts "startup_ns = [format %.4g [expr {$startup_time * 1e9}]]"
puts "vcmfb_settle_ns = [format %.4g [expr {$settle_time * 1e9}]]"
puts "vcmfb_v = [format %.6g $vcmfb_final]"
puts "vcmfb_drift_mv = [format %.4g [expr {$vcmfb_drift * 1e3}]]"
puts "input_mv = [format %.4g [expr {$input_amplitude * 1e3}]]"
puts "gain_db = [format %.4f [expr {20 * log10($output_amplitude / $input_amplitude)}]]"
