package require tcltest 2.5
namespace import ::tcltest::*

set test_directory [file dirname [file normalize [info script]]]
set case_directory [file join $test_directory cases]
source [file join [file dirname $test_directory] tcl measure.tcl]

# HELPERS

proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

proc case {name} {
    file join $::case_directory $name
}

# Sum cosines {freq amplitude phase ...} on steps drawn between 5 and 15 ps,
# so that no window edge or period lines up with a sample.
proc waveform {tones stop} {
    expr {srand(11)}
    set pi [expr {acos(-1)}]
    set ts {}
    set vs {}
    set t 0.0
    while {1} {
        set v 0.0
        foreach {freq amplitude phase} $tones {
            set v [expr {$v + $amplitude * cos(2 * $pi * $freq * $t + $phase)}]
        }
        lappend ts $t
        lappend vs $v
        if {$t >= $stop} {
            return [list $ts $vs]
        }
        set t [expr {$t + 5e-12 + 10e-12 * rand()}]
    }
}

set boltzmann_power [expr {4 * 1.380649e-23 * 290.0}]

# READ_COLUMNS

test read_columns-1.1 {four columns of two vectors, blank line skipped} -body {
    measure::read_columns [case wrdata_two_vectors.txt]
} -result {{0.0 1e-10 3e-10} {0.001 0.002 -0.004} {0.0 1e-10 3e-10} {-0.25 -0.5 0.75}}

test read_columns-2.1 {missing file} -body {
    measure::read_columns [case no_such_file.txt]
} -returnCodes error -match glob -result {read_columns: cannot open *no_such_file.txt*}

test read_columns-2.2 {directory instead of a file} -body {
    measure::read_columns $case_directory
} -returnCodes error -match glob -result {read_columns: cannot*}

test read_columns-2.3 {empty file} -body {
    measure::read_columns [case wrdata_empty.txt]
} -returnCodes error -match glob -result {*holds no data}

test read_columns-2.4 {blank lines only} -body {
    measure::read_columns [case wrdata_blank.txt]
} -returnCodes error -match glob -result {*holds no data}

test read_columns-2.5 {nan field} -body {
    measure::read_columns [case wrdata_nan.txt]
} -returnCodes error -match glob -result {*line 2: field is not a finite number: "nan"}

test read_columns-2.6 {inf field} -body {
    measure::read_columns [case wrdata_inf.txt]
} -returnCodes error -match glob -result {*line 2: field is not a finite number: "inf"}

test read_columns-2.7 {malformed number} -body {
    measure::read_columns [case wrdata_bad_number.txt]
} -returnCodes error -match glob -result {*line 2: field is not a finite number: "1.2.3"}

test read_columns-2.8 {header text} -body {
    measure::read_columns [case wrdata_header.txt]
} -returnCodes error -match glob -result {*line 1: field is not a finite number: "time"}

test read_columns-2.9 {ragged row} -body {
    measure::read_columns [case wrdata_ragged.txt]
} -returnCodes error -match glob -result {*line 2 has 3 columns, not 2}

# BAND_EXTREME

set band_xs {40e6 48e6 100e6 500e6 862e6 900e6}

test band_extreme-1.1 {min at the upper edge, point outside ignored} -body {
    measure::band_extreme min $band_xs {0 13.1 14.2 15.0 12.4 30} 48e6 862e6
} -result 12.4

test band_extreme-1.2 {min at the lower edge} -body {
    measure::band_extreme min $band_xs {0 12.2 14.2 15.0 12.9 30} 48e6 862e6
} -result 12.2

test band_extreme-1.3 {max in band, larger point outside ignored} -body {
    measure::band_extreme max $band_xs {0 13.1 14.2 15.0 12.4 30} 48e6 862e6
} -result 15.0

test band_extreme-1.4 {same answers with the points reversed} -body {
    set ys [lreverse {0 13.1 14.2 15.0 12.4 30}]
    set xs [lreverse $band_xs]
    list [measure::band_extreme min $xs $ys 48e6 862e6] [measure::band_extreme max $xs $ys 48e6 862e6]
} -result {12.4 15.0}

test band_extreme-2.1 {unknown which} -body {
    measure::band_extreme mean $band_xs {1 2 3 4 5 6} 48e6 862e6
} -returnCodes error -match glob -result {*which must be min or max*}

test band_extreme-2.2 {lists of different length} -body {
    measure::band_extreme min $band_xs {1 2 3} 48e6 862e6
} -returnCodes error -match glob -result {*6 x values but 3 y values}

test band_extreme-2.3 {no point in the band} -body {
    measure::band_extreme min $band_xs {1 2 3 4 5 6} 600e6 800e6
} -returnCodes error -match glob -result {*no point in the band*}

test band_extreme-2.4 {lo above hi} -body {
    measure::band_extreme min $band_xs {1 2 3 4 5 6} 862e6 48e6
} -returnCodes error -match glob -result {*lo 862000000.0 is above hi*}

test band_extreme-2.5 {non-numeric y} -body {
    measure::band_extreme max $band_xs {1 2 x 4 5 6} 48e6 862e6
} -returnCodes error -match glob -result {*y is not a finite number: "x"}

test band_extreme-2.6 {nan y} -body {
    measure::band_extreme max $band_xs {1 2 nan 4 5 6} 48e6 862e6
} -returnCodes error -match glob -result {*y is not a finite number: "nan"}

# NF_DB AND NF_MAX_DB

test nf_db-1.1 {twice the source noise power is 3.0103 dB} -body {
    format %.4f [measure::nf_db [expr {sqrt($boltzmann_power * 100) * sqrt(2)}] 100]
} -result 3.0103

test nf_db-1.2 {source noise alone at 50 ohm is 0 dB} -body {
    measure::nf_db [expr {sqrt($boltzmann_power * 50)}] 50
} -match within -result {0.0 1e-9}

test nf_added_db-1.1 {circuit noise equal to the source noise is 3.0103 dB} -body {
    format %.4f [measure::nf_added_db [expr {sqrt($boltzmann_power * 100)}] 100]
} -result 3.0103

test nf_added_db-1.2 {a noiseless circuit is 0 dB} -body {
    measure::nf_added_db 0 100
} -result 0.0

test nf_added_db-1.3 {three times the source noise power is 6.0206 dB} -body {
    format %.4f [measure::nf_added_db [expr {sqrt(3 * $boltzmann_power * 50)}] 50]
} -result 6.0206

test nf_added_db-2.1 {negative noise} -body {
    measure::nf_added_db -1e-9 100
} -returnCodes error -match glob -result {*must not be negative*}

test nf_added_db-2.2 {garbled noise} -body {
    measure::nf_added_db 1e-9x 100
} -returnCodes error -match glob -result {*not a finite number*}

test nf_added_db-2.3 {zero rs} -body {
    measure::nf_added_db 1e-9 0
} -returnCodes error -match glob -result {*rs must be above 0*}

test nf_db-2.1 {zero noise} -body {
    measure::nf_db 0 100
} -returnCodes error -match glob -result {*vn_in must be above 0*}

test nf_db-2.2 {negative rs} -body {
    measure::nf_db 1e-9 -100
} -returnCodes error -match glob -result {*rs must be above 0*}

test nf_db-2.3 {non-numeric noise} -body {
    measure::nf_db 1e-9V 100
} -returnCodes error -match glob -result {*vn_in is not a finite number*}

test nf_max_db-1.1 {greatest of two, both orders} -body {
    set low [expr {sqrt($boltzmann_power * 100)}]
    set high [expr {$low * sqrt(2)}]
    list [format %.4f [measure::nf_max_db [list $low $high] 100]] \
        [format %.4f [measure::nf_max_db [list $high $low] 100]]
} -result {3.0103 3.0103}

test nf_max_db-2.1 {empty list} -body {
    measure::nf_max_db {} 100
} -returnCodes error -match glob -result {*no noise values}

test nf_max_db-2.2 {garbled entry} -body {
    measure::nf_max_db {1e-9 abc} 100
} -returnCodes error -match glob -result {*not a finite number: "abc"}

# COMMON_PERIOD

test common_period-1.1 {IIP2 tones and product} -body {
    measure::common_period {100e6 140e6 240e6}
} -match within -result {50e-9 1e-21}

test common_period-1.2 {IIP3 tones and products} -body {
    measure::common_period {400e6 440e6 360e6 480e6}
} -match within -result {25e-9 1e-21}

test common_period-2.1 {zero frequency} -body {
    measure::common_period {100e6 0}
} -returnCodes error -match glob -result {*frequency 0.0 is not above 0}

test common_period-2.2 {fraction of a Hz} -body {
    measure::common_period {100e6 2.5}
} -returnCodes error -match glob -result {*not a whole number of Hz}

test common_period-2.3 {empty list} -body {
    measure::common_period {}
} -returnCodes error -match glob -result {*no frequencies}

test common_period-2.4 {garbled frequency} -body {
    measure::common_period {100e6 140MHz}
} -returnCodes error -match glob -result {*not a finite number: "140MHz"}

# TONE

set iip2_tones {100e6 0.1 0.3  140e6 0.1 1.1  240e6 1e-4 2.0}
set iip3_tones {400e6 0.1 0.3  440e6 0.1 1.1  360e6 1e-4 2.0  480e6 2e-4 0.7}
lassign [waveform $iip2_tones 60e-9] iip2_ts iip2_vs
lassign [waveform $iip3_tones 60e-9] iip3_ts iip3_vs

test tone-1.1 {IIP2 product at 240 MHz over the 50 ns common period} -body {
    set period [measure::common_period {100e6 140e6 240e6}]
    measure::tone $iip2_ts $iip2_vs 240e6 5e-9 [expr {5e-9 + $period}]
} -match within -result {1e-4 1e-6}

test tone-1.2 {IIP2 fundamental at 100 MHz} -body {
    measure::tone $iip2_ts $iip2_vs 100e6 5e-9 55e-9
} -match within -result {0.1 1e-4}

test tone-1.3 {IIP3 product at 360 MHz over the 25 ns common period} -body {
    set period [measure::common_period {400e6 440e6 360e6 480e6}]
    measure::tone $iip3_ts $iip3_vs 360e6 5e-9 [expr {5e-9 + $period}]
} -match within -result {1e-4 1e-6}

test tone-1.4 {IIP3 product at 480 MHz, twice the other} -body {
    measure::tone $iip3_ts $iip3_vs 480e6 5e-9 30e-9
} -match within -result {2e-4 2e-6}

test tone-1.5 {IIP3 fundamental at 440 MHz} -body {
    measure::tone $iip3_ts $iip3_vs 440e6 5e-9 30e-9
} -match within -result {0.1 1e-4}

test tone-2.1 {25 ns holds whole periods of 40 MHz but not of 100 MHz} -body {
    measure::tone $iip2_ts $iip2_vs 100e6 5e-9 30e-9
} -returnCodes error -match glob -result {*not a whole number}

test tone-2.2 {12.5 ns holds whole periods of 80 MHz but not of 360 MHz} -body {
    measure::tone $iip3_ts $iip3_vs 360e6 5e-9 17.5e-9
} -returnCodes error -match glob -result {*not a whole number}

test tone-2.3 {window past the last sample} -body {
    measure::tone $iip2_ts $iip2_vs 240e6 20e-9 70e-9
} -returnCodes error -match glob -result {*lies outside the samples*}

test tone-2.4 {unsorted times} -body {
    measure::tone {0 2e-9 1e-9 3e-9 4e-9} {0 1 0 -1 0} 1e9 0 1e-9
} -returnCodes error -match glob -result {*times are not sorted*}

test tone-2.5 {lists of different length} -body {
    measure::tone {0 1e-9 2e-9} {0 1} 1e9 0 1e-9
} -returnCodes error -match glob -result {*3 times but 2 values}

test tone-2.6 {fewer than 2 samples a period} -body {
    measure::tone {0 0.7e-9 1.4e-9 2.1e-9 2.8e-9 3.5e-9 4.2e-9} {0 1 0 -1 0 1 0} 1e9 0 4e-9
} -returnCodes error -match glob -result {*fewer than 2 a period}

test tone-2.7 {nan sample} -body {
    measure::tone {0 1e-9 2e-9} {0 nan 0} 1e9 0 1e-9
} -returnCodes error -match glob -result {*value is not a finite number: "nan"}

# INTERCEPT_DBM AND WORST_INTERCEPT

test intercept_dbm-1.1 {product 60 dB down, order 2} -body {
    measure::intercept_dbm -30 0.1 1e-4 2
} -match within -result {30.0 1e-9}

test intercept_dbm-1.2 {product 60 dB down, order 3} -body {
    measure::intercept_dbm -30 0.1 1e-4 3
} -match within -result {0.0 1e-9}

test intercept_dbm-2.1 {order 4} -body {
    measure::intercept_dbm -30 0.1 1e-4 4
} -returnCodes error -match glob -result {*order must be 2 or 3*}

test intercept_dbm-2.2 {zero product} -body {
    measure::intercept_dbm -30 0.1 0 3
} -returnCodes error -match glob -result {*amplitudes must be above 0*}

test intercept_dbm-2.3 {product above fundamental} -body {
    measure::intercept_dbm -30 1e-4 0.1 3
} -returnCodes error -match glob -result {*product 0.1 is not below fund*}

test intercept_dbm-2.4 {garbled fundamental} -body {
    measure::intercept_dbm -30 0.1.0 1e-4 3
} -returnCodes error -match glob -result {*fund is not a finite number*}

test worst_intercept-1.1 {least of two, both orders} -body {
    list [measure::worst_intercept {5.0 -3.0}] [measure::worst_intercept {-3.0 5.0}]
} -result {-3.0 -3.0}

test worst_intercept-2.1 {empty list} -body {
    measure::worst_intercept {}
} -returnCodes error -match glob -result {*no intercepts}

test worst_intercept-2.2 {garbled entry} -body {
    measure::worst_intercept {5.0 n/a}
} -returnCodes error -match glob -result {*not a finite number: "n/a"}

test mean-1.1 {ramp over uneven steps, window between samples} -body {
    format %.6f [measure::mean {0 1 3 4} {0 1 3 4} 0.5 3.5]
} -result 2.000000

test mean-1.2 {step held flat, window edges interpolated} -body {
    format %.6f [measure::mean {0 1 2} {2 2 6} 0 2]
} -result 3.000000

test mean-1.3 {swapped edges are refused} -body {
    measure::mean {0 1 2} {0 1 2} 2 1
} -returnCodes error -match glob -result {*is not before its end*}

test mean-2.1 {window outside the samples} -body {
    measure::mean {0 1 2} {0 1 2} 0 3
} -returnCodes error -match glob -result {*lies outside the samples*}

test mean-2.2 {lists of different length} -body {
    measure::mean {0 1 2} {0 1} 0 1
} -returnCodes error -match glob -result {*3 times but 2 values*}

test mean-2.3 {unsorted times} -body {
    measure::mean {0 2 1 3} {0 1 2 3} 0 3
} -returnCodes error -match glob -result {*not sorted*}

# PERIOD_MEANS

# Steps 2.9 to 3.4 and 5.8 to 6.1 cross a period edge and belong to the period of their
# midpoint; 6.1 to 7 lies past the last whole period.
set period_times {0 0.5 2.5 2.9 3.4 4 5.8 6.1 7}
set period_values {2 4 -1 3 6 0 5 8 1}

test period_means-1.1 {uneven steps, straddling steps counted by midpoint} -body {
    lmap value [measure::period_means $period_times $period_values 3] {format %.6f $value}
} -result {1.689655 3.281250}

test period_means-1.2 {ripple drops out, ramp means rise by period} -body {
    lassign [waveform {100e6 0.3 0.4} 30e-9] times ripple
    set values [lmap t $times v $ripple {expr {$v + 0.1 * $t / 10e-9}}]
    lmap value [measure::period_means $times $values 10e-9] {format %.3f $value}
} -result {0.050 0.150 0.250}

test period_means-1.3 {a run ending a hair short of a period edge keeps that period} -body {
    lmap value [measure::period_means {0 0.6 1.2 2.0 2.9999999999} {1 1 3 5 5} 1.5] {format %.6f $value}
} -result {1.500000 4.555556}

test period_means-2.1 {run shorter than one period} -body {
    measure::period_means {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*shorter than one period}

test period_means-2.2 {a period without a step midpoint} -body {
    measure::period_means {0 10} {0 1} 3
} -returnCodes error -match glob -result {*a period holds no samples}

test period_means-2.3 {more times than values} -body {
    measure::period_means {0 1 2 3} {0 1} 3
} -returnCodes error -match glob -result {*}

test period_means-2.4 {more values than times} -body {
    measure::period_means {0 1 2 3} {0 1 2 3 4 5} 3
} -returnCodes error -match glob -result {*}

test period_means-2.5 {nan sample} -body {
    measure::period_means {0 1 2 3} {0 nan 1 2} 3
} -returnCodes error -match glob -result {*}

test period_means-2.6 {garbled sample} -body {
    measure::period_means {0 1 2 3} {0 1 2x 3} 3
} -returnCodes error -match glob -result {*}

test period_means-2.7 {empty run} -body {
    measure::period_means {} {} 3
} -returnCodes error -match glob -result {*}

test period_means-2.8 {zero period} -body {
    measure::period_means {0.0 1.0 2.0 3.0} {0 1 2 3} 0.0
} -returnCodes error -match glob -result {*}

test period_means-2.9 {unsorted times} -body {
    measure::period_means {0 2 1 3} {1 1 1 1} 3
} -returnCodes error -match glob -result {*}

# FIRST_REACH

test first_reach-1.1 {level reached between uneven samples} -body {
    measure::first_reach {0 1 3 4} {0 0.2 1.0 1.4} 0.4
} -match within -result {1.5 1e-12}

test first_reach-1.2 {first of two rising crossings} -body {
    measure::first_reach {0 1 2 3 4} {0 1 0 1 2} 0.25
} -match within -result {0.25 1e-12}

test first_reach-1.3 {level met exactly at a sample} -body {
    measure::first_reach {0 1 3 4} {0 0.2 1.0 1.4} 1.0
} -match within -result {3.0 1e-12}

test first_reach-1.4 {first sample already at the level} -body {
    measure::first_reach {1e-9 2e-9 3e-9} {0.9 0.2 1.0} 0.5
} -result 1e-9

test first_reach-1.5 {negative values on nanosecond steps} -body {
    measure::first_reach {0 2e-9 5e-9} {-1 -0.5 0.5} 0
} -match within -result {3.5e-9 1e-21}

test first_reach-2.1 {level never reached} -body {
    measure::first_reach {0 1 2} {0 0.4 0.3} 0.5
} -returnCodes error -match glob -result {first_reach: the values never reach 0.5}

test first_reach-2.2 {empty lists} -body {
    measure::first_reach {} {} 0.5
} -returnCodes error -match glob -result {*}

test first_reach-2.3 {nan sample} -body {
    measure::first_reach {0 1 2} {0 nan 1} 0.5
} -returnCodes error -match glob -result {*}

test first_reach-2.4 {more values than times} -body {
    measure::first_reach {0 1 2} {0 1 2 3} 0.5
} -returnCodes error -match glob -result {*}

test first_reach-2.5 {more times than values} -body {
    measure::first_reach {0 1 2 3} {0 0.2 1} 0.5
} -returnCodes error -match glob -result {*}

test first_reach-2.6 {unsorted times} -body {
    measure::first_reach {0 2 1 3} {0 0.2 1 2} 0.5
} -returnCodes error -match glob -result {*}

# TAGGED_ROWS

set trim_log {Circuit: * trim sweep
trim_typical 0 1.5e-9 2.0e-9
trim_typical_total 9 1 1
trim_corner 0 1.75e-9
trim_typical 1 1.25e-9 2.5e-9
  trim_typical 7 1 1
trim_corner 1 1.5e-9
}

test tagged_rows-1.1 {two values a key, longer tag and indented line left out} -body {
    measure::tagged_rows $trim_log trim_typical 3 2
} -result {0 {1.5e-9 2.0e-9} 1 {1.25e-9 2.5e-9}}

test tagged_rows-1.2 {one value a key} -body {
    measure::tagged_rows $trim_log trim_corner 2 2
} -result {0 1.75e-9 1 1.5e-9}

test tagged_rows-2.1 {line short of a value} -body {
    measure::tagged_rows "trim_corner 0 1e-9\ntrim_corner 1\n" trim_corner 2 2
} -returnCodes error -match glob -result {tagged_rows: garbled line: trim_corner 1}

test tagged_rows-2.2 {line with a value too many} -body {
    measure::tagged_rows "trim_corner 0 1e-9 2e-9\ntrim_corner 1 1e-9\n" trim_corner 2 2
} -returnCodes error -match glob -result {tagged_rows: garbled line: trim_corner 0 1e-9 2e-9}

test tagged_rows-2.3 {garbled value} -body {
    measure::tagged_rows "trim_corner 0 1e-9\ntrim_corner 1 1e-9V\n" trim_corner 2 2
} -returnCodes error -match glob -result {*trim_corner is not a finite number: "1e-9V"}

test tagged_rows-2.4 {nan value} -body {
    measure::tagged_rows "trim_typical 0 nan 1e-9\ntrim_typical 1 1e-9 1e-9\n" trim_typical 3 2
} -returnCodes error -match glob -result {*trim_typical is not a finite number: "nan"}

test tagged_rows-2.5 {fewer keys than asked} -body {
    measure::tagged_rows $trim_log trim_typical 3 3
} -returnCodes error -match glob -result {tagged_rows: trim_typical has 2 keys, not 3}

test tagged_rows-2.6 {more keys than asked} -body {
    measure::tagged_rows $trim_log trim_typical 3 1
} -returnCodes error -match glob -result {tagged_rows: trim_typical has 2 keys, not 1}

test tagged_rows-2.7 {tag absent} -body {
    measure::tagged_rows $trim_log trim_hot 2 2
} -returnCodes error -match glob -result {tagged_rows: trim_hot has 0 keys, not 2}

test tagged_rows-2.8 {key given twice with different values} -body {
    measure::tagged_rows "trim_corner 0 1e-9\ntrim_corner 1 2e-9\ntrim_corner 0 3e-9\n" trim_corner 2 2
} -returnCodes error -match glob -result {*}

# LOWEST_KEY

test lowest_key-1.1 {least value in the middle} -body {
    measure::lowest_key {0 1 2} {3.0 1.0 2.0}
} -result 1

test lowest_key-1.2 {unequal pair in both orders} -body {
    list [measure::lowest_key {a b} {1.5 2.5}] [measure::lowest_key {a b} {2.5 1.5}]
} -result {a b}

test lowest_key-1.3 {numbers compared as numbers, not text} -body {
    list [measure::lowest_key {p q} {10 9}] [measure::lowest_key {p q} {-0.1 -0.2}]
} -result {q q}

test lowest_key-1.4 {tie goes to the first key in either order} -body {
    list [measure::lowest_key {3 7} {1.5 1.5}] [measure::lowest_key {7 3} {1.5 1.5}]
} -result {3 7}

test lowest_key-2.1 {no keys} -body {
    measure::lowest_key {} {}
} -returnCodes error -match glob -result {lowest_key: 0 keys and 0 values}

test lowest_key-2.2 {more keys than values} -body {
    measure::lowest_key {0 1 2} {1.0 2.0}
} -returnCodes error -match glob -result {lowest_key: 3 keys and 2 values}

test lowest_key-2.3 {nan value} -body {
    measure::lowest_key {0 1} {1.0 nan}
} -returnCodes error -match glob -result {lowest_key: 1 is not a finite number: "nan"}

test lowest_key-2.4 {garbled value} -body {
    measure::lowest_key {0 1} {1.0.0 2.0}
} -returnCodes error -match glob -result {lowest_key: 0 is not a finite number: "1.0.0"}

test shift_from_start-1.1 {window mean above the quiet start} -body {
    format %.6f [measure::shift_from_start {0 1 2 3} {1 1 3 3} 2 3]
} -result 2.000000

test shift_from_start-1.2 {a fall is negative} -body {
    format %.6f [measure::shift_from_start {0 1 2 3} {3 3 1 1} 2 3]
} -result -2.000000

test shift_from_start-2.1 {samples that do not start at 0} -body {
    measure::shift_from_start {1 2 3} {1 1 1} 2 3
} -returnCodes error -match glob -result {*not at 0*}

cleanupTests
