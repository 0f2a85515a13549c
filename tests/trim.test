package require tcltest 2.5
namespace import ::tcltest::*

set test_directory [file dirname [file normalize [info script]]]
set case_directory [file join $test_directory cases]
source [file join [file dirname $test_directory] tcl trim.tcl]

# HELPERS

proc case {name} {
    file join $::case_directory $name
}

proc ratio_of {rows code} {
    lindex [trim::ratios $rows] $code 1
}

# The model table has Gc = (30 + code) / 12 at -0.6 rad and a constant CS gain of
# 37/12 at 2.2 rad, so the ratio is 37 / (30 + code) and Rin/Rs = 1 lands on code 7.
set model [trim::read_table [case trim_model.txt]]

# READ_TABLE

test read_table-1.1 {model table: 16 rows, comments and blank line skipped} -body {
    list [llength $model] [lindex $model 0] [lindex $model end 0]
} -result {16 {0 0.2487939257 1.081257728 2.063339037 -1.411606183} 15}

test read_table-2.1 {missing file} -body {
    trim::read_table [case no_such_table.txt]
} -returnCodes error -match glob -result {read_table: cannot open *no_such_table.txt*}

test read_table-2.2 {short row} -body {
    trim::read_table [case trim_short_row.txt]
} -returnCodes error -match glob -result {*line 5: expected 5 fields*found 4}

test read_table-2.3 {garbled field} -body {
    trim::read_table [case trim_garbled_field.txt]
} -returnCodes error -match glob -result {*line 8: code 6 gc_im is not a finite number: "-1.69392742Oe+00"}

test read_table-2.4 {nan field} -body {
    trim::read_table [case trim_nan_field.txt]
} -returnCodes error -match glob -result {*code 2 gc_re is not a finite number: "nan"}

test read_table-2.5 {code out of range} -body {
    trim::read_table [case trim_code_range.txt]
} -returnCodes error -match glob -result {*code is not an integer 0 to 15: "16"}

# RATIOS

test ratios-1.1 {ratio falls as 37 / (30 + code)} -body {
    set result {}
    foreach pair [trim::ratios $model] {
        lassign $pair code ratio
        lappend result [expr {abs($ratio - 37.0 / (30 + $code)) < 1e-8}]
    }
    lsort -unique $result
} -result 1

test ratios-1.2 {sorted by code from reversed rows} -body {
    set codes {}
    foreach pair [trim::ratios [lreverse $model]] {
        lappend codes [lindex $pair 0]
    }
    set codes
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# PICK

test pick-1.1 {target 1 lands on code 7} -body {
    trim::pick $model 100 100
} -result 7

test pick-1.2 {just nearer code 7 than code 8, rows in either order} -body {
    list [trim::pick $model 98.8 100] [trim::pick [lreverse $model] 98.8 100]
} -result {7 7}

test pick-1.3 {just nearer code 8 than code 7, rows in either order} -body {
    list [trim::pick $model 98.5 100] [trim::pick [lreverse $model] 98.5 100]
} -result {8 8}

test pick-1.4 {exact tie between codes 4 and 5 picks 4} -body {
    set rows [trim::read_table [case trim_tie.txt]]
    list [trim::pick $rows 171.875 100] [trim::pick [lreverse $rows] 171.875 100]
} -result {4 4}

test pick-1.5 {either side of the tie} -body {
    set rows [trim::read_table [case trim_tie.txt]]
    list [trim::pick $rows 171.95 100] [trim::pick $rows 171.8 100]
} -result {4 5}

test pick-1.6 {0.4 step above code 0 still picks code 0} -body {
    set step [expr {[ratio_of $model 0] - [ratio_of $model 1]}]
    trim::pick $model [expr {100 * ([ratio_of $model 0] + 0.4 * $step)}] 100
} -result 0

test pick-1.7 {0.4 step below code 15 still picks code 15} -body {
    set step [expr {[ratio_of $model 14] - [ratio_of $model 15]}]
    trim::pick $model [expr {100 * ([ratio_of $model 15] - 0.4 * $step)}] 100
} -result 15

test pick-1.8 {0.6 step above code 0 picks code 0, rows in either order} -body {
    set step [expr {[ratio_of $model 0] - [ratio_of $model 1]}]
    set rin [expr {100 * ([ratio_of $model 0] + 0.6 * $step)}]
    list [trim::pick $model $rin 100] [trim::pick [lreverse $model] $rin 100]
} -result {0 0}

test pick-1.9 {0.6 step below code 15 picks code 15, rows in either order} -body {
    set step [expr {[ratio_of $model 14] - [ratio_of $model 15]}]
    set rin [expr {100 * ([ratio_of $model 15] - 0.6 * $step)}]
    list [trim::pick $model $rin 100] [trim::pick [lreverse $model] $rin 100]
} -result {15 15}

test pick-1.10 {Rin 100 against Rs 50: target 2 far above the span picks code 0} -body {
    list [trim::pick $model 100 50] [trim::pick [lreverse $model] 100 50]
} -result {0 0}

test pick-1.11 {Rin 40 against Rs 100: target 0.4 far below the span picks code 15} -body {
    list [trim::pick $model 40 100] [trim::pick [lreverse $model] 40 100]
} -result {15 15}

test pick-1.12 {CS gain a tenth of the model: target 1 above the span picks code 0} -body {
    trim::pick [trim::read_table [case trim_far_span.txt]] 100 100
} -result 0

test pick-1.13 {fast-process sample: target 0.9921 below code 15's 1.0156} -body {
    set rows [trim::read_table [case trim_fast_sample.txt]]
    list [format %.4f [ratio_of $rows 15]] [trim::pick $rows 99.209758883 100] \
        [trim::pick [lreverse $rows] 99.209758883 100]
} -result {1.0156 15 15}

test pick-1.14 {fast-process sample: either side of the midpoint of codes 14 and 15} -body {
    set rows [trim::read_table [case trim_fast_sample.txt]]
    list [trim::pick $rows 102.7 100] [trim::pick $rows 102.5 100]
} -result {14 15}

test pick-2.1 {missing code} -body {
    trim::pick [trim::read_table [case trim_missing_code.txt]] 100 100
} -returnCodes error -match glob -result {pick: code 9 is missing}

test pick-2.2 {duplicated code} -body {
    trim::pick [trim::read_table [case trim_duplicate_code.txt]] 100 100
} -returnCodes error -match glob -result {pick: code 4 appears 2 times}

test pick-2.3 {garbled field in the rows} -body {
    set rows $model
    trim::pick [lset rows 3 2 0.94OO] 100 100
} -returnCodes error -match glob -result {pick: code 3 gt_im is not a finite number: "0.94OO"}

test pick-2.4 {non-finite field in the rows} -body {
    set rows $model
    trim::pick [lset rows 3 4 -inf] 100 100
} -returnCodes error -match glob -result {pick: code 3 gc_im is not a finite number: "-inf"}

test pick-2.5 {reversed trim bits: |Gc| does not rise} -body {
    trim::pick [trim::read_table [case trim_reversed_bits.txt]] 100 100
} -returnCodes error -match glob -result {pick: |Gc| does not rise with the code: code 2 *}

test pick-2.6 {dead bit 0 mirror: |Gc| flat from code 0 to 1} -body {
    trim::pick [trim::read_table [case trim_dead_bit.txt]] 100 100
} -returnCodes error -match glob -result {pick: |Gc| does not rise with the code: code 1 *}

test pick-2.7 {dead test switch: Gt equals Gc} -body {
    trim::pick [trim::read_table [case trim_dead_switch.txt]] 100 100
} -returnCodes error -match glob -result {pick: code 0 has ratio 0.0; Gt equals Gc*}

test pick-2.8 {dead mirror: |Gc| = 0} -body {
    trim::pick [trim::read_table [case trim_dead_mirror.txt]] 100 100
} -returnCodes error -match glob -result {ratios: code 0 has |Gc| = 0, so its ratio is not finite}

test pick-2.9 {Rin below 20 ohm} -body {
    trim::pick $model 19.9 100
} -returnCodes error -match glob -result {pick: Rin 19.9 ohm is outside 20.0 to 1000.0 ohm}

test pick-2.10 {Rin above 1000 ohm} -body {
    trim::pick $model 1000.1 100
} -returnCodes error -match glob -result {pick: Rin 1000.1 ohm is outside 20.0 to 1000.0 ohm}

test pick-2.11 {Rs of 0 ohm} -body {
    trim::pick $model 100 0
} -returnCodes error -match glob -result {pick: Rs must be above 0 ohm*}

test pick-2.12 {ratio rising with the code} -body {
    trim::pick [trim::read_table [case trim_rising_ratio.txt]] 100 100
} -returnCodes error -match glob -result {pick: ratios do not fall from code 0 *}

test pick-2.13 {garbled Rin} -body {
    trim::pick $model 100ohm 100
} -returnCodes error -match glob -result {pick: Rin is not a finite number: "100ohm"}

cleanupTests
