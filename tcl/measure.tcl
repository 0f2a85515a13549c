namespace eval measure {
    variable boltzmann 1.380649e-23
    variable noise_temperature 290.0
}

# NUMBER CHECK

# Accept plain decimal text only: expr reads "08" as bad octal and "0x10" as hex,
# and nan or inf must stop a bench rather than pass through a min or max.
proc measure::Number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            || [scan $text %g value] != 1 || !(abs($value) < Inf)} {
        error "$what is not a finite number: \"$text\""
    }
    return $value
}

proc measure::Gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# WRDATA FILES

proc measure::read_text {path who} {
    if {[catch {open $path r} channel]} {
        error "$who: cannot open $path: $channel"
    }
    set failed [catch {read $channel} text]
    catch {close $channel}
    if {$failed} {
        error "$who: cannot read $path: $text"
    }
    return $text
}

proc measure::read_columns {path} {
    set text [read_text $path read_columns]

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $rows] && [llength $fields] != $width} {
            error "read_columns: $path line $line_number has [llength $fields] columns, not $width"
        }
        set width [llength $fields]
        set row {}
        foreach field $fields {
            lappend row [Number $field "read_columns: $path line $line_number: field"]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "read_columns: $path holds no data"
    }

    set columns {}
    for {set i 0} {$i < $width} {incr i} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $i]
        }
        lappend columns $column
    }
    return $columns
}

# BAND LIMITS

proc measure::band_extreme {which xs ys lo hi} {
    if {$which ni {min max}} {
        error "band_extreme: which must be min or max, not \"$which\""
    }
    if {[llength $xs] != [llength $ys]} {
        error "band_extreme: [llength $xs] x values but [llength $ys] y values"
    }
    set lo [Number $lo "band_extreme: lo"]
    set hi [Number $hi "band_extreme: hi"]
    if {$lo > $hi} {
        error "band_extreme: lo $lo is above hi $hi"
    }

    set band {}
    foreach x $xs y $ys {
        set x [Number $x "band_extreme: x"]
        set y [Number $y "band_extreme: y"]
        if {$x >= $lo && $x <= $hi} {
            lappend band $y
        }
    }
    if {![llength $band]} {
        error "band_extreme: no point in the band $lo to $hi"
    }
    return [tcl::mathfunc::$which {*}$band]
}

# NOISE FIGURE

proc measure::nf_db {vn_in rs} {
    variable boltzmann
    variable noise_temperature
    set vn_in [Number $vn_in "nf_db: vn_in"]
    set rs [Number $rs "nf_db: rs"]
    if {$vn_in <= 0} {
        error "nf_db: vn_in must be above 0, not $vn_in"
    }
    if {$rs <= 0} {
        error "nf_db: rs must be above 0, not $rs"
    }
    return [expr {10 * log10($vn_in ** 2 / (4 * $boltzmann * $noise_temperature * $rs))}]
}

# The bench keeps its source resistors noiseless, so vn_circuit is the circuit's own noise
# referred to the source emf, and the 290 K source noise is added here.
proc measure::nf_added_db {vn_circuit rs} {
    variable boltzmann
    variable noise_temperature
    set vn_circuit [Number $vn_circuit "nf_added_db: vn_circuit"]
    set rs [Number $rs "nf_added_db: rs"]
    if {$vn_circuit < 0} {
        error "nf_added_db: vn_circuit must not be negative, not $vn_circuit"
    }
    if {$rs <= 0} {
        error "nf_added_db: rs must be above 0, not $rs"
    }
    return [expr {10 * log10(1 + $vn_circuit ** 2 / (4 * $boltzmann * $noise_temperature * $rs))}]
}

proc measure::nf_max_db {vn_list rs} {
    if {![llength $vn_list]} {
        error "nf_max_db: no noise values"
    }
    set figures {}
    foreach vn_in $vn_list {
        lappend figures [nf_db $vn_in $rs]
    }
    return [tcl::mathfunc::max {*}$figures]
}

# TWO-TONE ANALYSIS

proc measure::common_period {freqs} {
    if {![llength $freqs]} {
        error "common_period: no frequencies"
    }
    set divisor 0
    foreach freq $freqs {
        set freq [Number $freq "common_period: frequency"]
        if {$freq <= 0} {
            error "common_period: frequency $freq is not above 0"
        }
        set whole [expr {round($freq)}]
        if {abs($freq - $whole) > 1e-6 * $freq} {
            error "common_period: frequency $freq is not a whole number of Hz"
        }
        set divisor [Gcd $divisor $whole]
    }
    return [expr {1.0 / $divisor}]
}

proc measure::Interpolate {times values t} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set right [lindex $times $i]
        if {$right >= $t} {
            set left [lindex $times $i-1]
            if {$right == $left} {
                return [lindex $values $i]
            }
            set weight [expr {($t - $left) / ($right - $left)}]
            return [expr {(1 - $weight) * [lindex $values $i-1] + $weight * [lindex $values $i]}]
        }
    }
    error "measure: time $t lies after the last sample"
}

proc measure::tone {ts vs freq t0 t1} {
    if {[llength $ts] != [llength $vs]} {
        error "tone: [llength $ts] times but [llength $vs] values"
    }
    if {[llength $ts] < 2} {
        error "tone: fewer than 2 samples"
    }
    set freq [Number $freq "tone: freq"]
    set t0 [Number $t0 "tone: t0"]
    set t1 [Number $t1 "tone: t1"]
    if {$freq <= 0} {
        error "tone: freq must be above 0, not $freq"
    }
    if {$t0 >= $t1} {
        error "tone: window start $t0 is not before its end $t1"
    }

    set times {}
    set values {}
    foreach t $ts v $vs {
        set t [Number $t "tone: time"]
        if {[llength $times] && $t < [lindex $times end]} {
            error "tone: times are not sorted: $t follows [lindex $times end]"
        }
        lappend times $t
        lappend values [Number $v "tone: value"]
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "tone: window $t0 to $t1 lies outside the samples [lindex $times 0] to [lindex $times end]"
    }

    # whole periods
    set cycles [expr {($t1 - $t0) * $freq}]
    set whole [expr {round($cycles)}]
    if {$whole < 1 || abs($cycles - $whole) > 1e-6 * $cycles} {
        error "tone: window $t0 to $t1 holds $cycles periods of $freq Hz, not a whole number"
    }

    # window samples
    set window_times [list $t0]
    set window_values [list [Interpolate $times $values $t0]]
    set inside 0
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} {
            incr inside
        }
        if {$t > $t0 && $t < $t1} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    lappend window_times $t1
    lappend window_values [Interpolate $times $values $t1]
    if {$inside < 2 * $whole} {
        error "tone: $inside samples over $whole periods of $freq Hz, fewer than 2 a period"
    }

    # trapezoid sums
    set omega [expr {2 * acos(-1) * $freq}]
    set in_phase 0.0
    set quadrature 0.0
    set previous_time $t0
    set previous_cos [lindex $window_values 0]
    set previous_sin 0.0
    foreach t [lrange $window_times 1 end] v [lrange $window_values 1 end] {
        set angle [expr {$omega * ($t - $t0)}]
        set cos_term [expr {$v * cos($angle)}]
        set sin_term [expr {$v * sin($angle)}]
        set half_step [expr {0.5 * ($t - $previous_time)}]
        set in_phase [expr {$in_phase + $half_step * ($cos_term + $previous_cos)}]
        set quadrature [expr {$quadrature + $half_step * ($sin_term + $previous_sin)}]
        set previous_time $t
        set previous_cos $cos_term
        set previous_sin $sin_term
    }
    return [expr {2.0 / ($t1 - $t0) * hypot($in_phase, $quadrature)}]
}

# INTERCEPTS

proc measure::intercept_dbm {pin_dbm fund product order} {
    if {$order ni {2 3}} {
        error "intercept_dbm: order must be 2 or 3, not \"$order\""
    }
    set pin_dbm [Number $pin_dbm "intercept_dbm: pin_dbm"]
    set fund [Number $fund "intercept_dbm: fund"]
    set product [Number $product "intercept_dbm: product"]
    if {$fund <= 0 || $product <= 0} {
        error "intercept_dbm: amplitudes must be above 0, not fund $fund and product $product"
    }
    if {$product >= $fund} {
        error "intercept_dbm: product $product is not below fund $fund"
    }
    return [expr {$pin_dbm + 20 * log10($fund / $product) / ($order - 1)}]
}

proc measure::worst_intercept {intercepts} {
    if {![llength $intercepts]} {
        error "worst_intercept: no intercepts"
    }
    set values {}
    foreach intercept $intercepts {
        lappend values [Number $intercept "worst_intercept: intercept"]
    }
    return [tcl::mathfunc::min {*}$values]
}

# Trapezoid mean from t0 to t1 over uneven time steps, both ends interpolated between samples
proc measure::mean {times values t0 t1} {
    if {[llength $times] != [llength $values]} {
        error "mean: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "mean: fewer than 2 samples"
    }
    if {!($t0 < $t1)} {
        error "mean: window start $t0 is not before its end $t1"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "mean: window $t0 to $t1 lies outside the samples [lindex $times 0] to [lindex $times end]"
    }

    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set left [lindex $times $i-1]
        set right [lindex $times $i]
        if {$right < $left} {
            error "mean: times are not sorted: $right follows $left"
        }
        set from [expr {max($left, $t0)}]
        set to [expr {min($right, $t1)}]
        if {$to <= $from} {
            continue
        }
        set slope [expr {([lindex $values $i] - [lindex $values $i-1]) / ($right - $left)}]
        set start_value [expr {[lindex $values $i-1] + $slope * ($from - $left)}]
        set end_value [expr {[lindex $values $i-1] + $slope * ($to - $left)}]
        set area [expr {$area + 0.5 * ($to - $from) * ($start_value + $end_value)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Samples of a waveform: equal lengths, at least two, times never falling.
proc measure::CheckSamples {times values what} {
    if {[llength $times] != [llength $values]} {
        error "$what: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "$what: fewer than 2 samples"
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $previous} {
            error "$what: times are not sorted: $t follows $previous"
        }
        set previous $t
    }
}

# Mean over each whole period from t=0, each step counted in the period holding its midpoint.
# The tone's own ripple then drops out of a slow node such as vcmfb.
proc measure::period_means {times values period} {
    CheckSamples $times $values period_means
    set count [expr {int(floor([lindex $times end] / $period + 1e-9))}]
    if {$count < 1} {
        error "period_means: the run is shorter than one period"
    }
    set sums [lrepeat $count 0.0]
    set spans [lrepeat $count 0.0]
    foreach left [lrange $times 0 end-1] right [lrange $times 1 end] \
            before [lrange $values 0 end-1] after [lrange $values 1 end] {
        set index [expr {int(floor(0.5 * ($left + $right) / $period))}]
        if {$index >= $count} {
            continue
        }
        set step [expr {$right - $left}]
        lset sums $index [expr {[lindex $sums $index] + 0.5 * ($before + $after) * $step}]
        lset spans $index [expr {[lindex $spans $index] + $step}]
    }
    set means {}
    foreach sum $sums span $spans {
        if {$span <= 0} {
            error "period_means: a period holds no samples"
        }
        lappend means [expr {$sum / $span}]
    }
    return $means
}

# First time the values reach the level, interpolated between samples.
proc measure::first_reach {times values level} {
    CheckSamples $times $values first_reach
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    if {$previous_value >= $level} {
        return $previous_time
    }
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$v >= $level} {
            return [expr {$previous_time + ($level - $previous_value) / ($v - $previous_value) * ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    error "first_reach: the values never reach $level"
}

# Lines "TAG key value ..." of a log, as a dict from key to values; each line must hold
# the same number of fields and exactly count keys must appear.
proc measure::tagged_rows {log tag fields count} {
    set rows [dict create]
    foreach line [regexp -all -line -inline "^$tag\\s.*\$" $log] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $fields + 1} {
            error "tagged_rows: garbled line: $line"
        }
        foreach word [lrange $words 2 end] {
            Number $word "tagged_rows: $tag"
        }
        if {[dict exists $rows [lindex $words 1]]} {
            error "tagged_rows: $tag gives key [lindex $words 1] twice"
        }
        dict set rows [lindex $words 1] [lrange $words 2 end]
    }
    if {[dict size $rows] != $count} {
        error "tagged_rows: $tag has [dict size $rows] keys, not $count"
    }
    return $rows
}

# The key of the least value; the first key wins a tie.
proc measure::lowest_key {keys values} {
    if {![llength $keys] || [llength $keys] != [llength $values]} {
        error "lowest_key: [llength $keys] keys and [llength $values] values"
    }
    foreach key $keys value $values {
        set value [Number $value "lowest_key: $key"]
        if {![info exists best_value] || $value < $best_value} {
            set best_key $key
            set best_value $value
        }
    }
    return $best_key
}

# Mean over the window less the first sample, which must be the quiet operating point at t=0.
proc measure::shift_from_start {times values t0 t1} {
    if {[lindex $times 0] != 0} {
        error "shift_from_start: the samples start at [lindex $times 0] s, not at 0"
    }
    return [expr {[mean $times $values $t0 $t1] - [lindex $values 0]}]
}
