package require tcltest 2.5
namespace import ::tcltest::*

set test_directory [file dirname [file normalize [info script]]]
source [file join [file dirname $test_directory] tcl model.tcl]

# HELPERS

proc near {expected actual} {
    set scale [expr {max(abs($expected), 1e-300)}]
    expr {abs($actual - $expected) <= 1e-6 * $scale}
}

proc all_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {![near $a $b]} {
            return 0
        }
    }
    return 1
}
customMatch near all_near

# Points of y0 + c1*u + c2*u^2 + c3*u^3 about x0, u = x - x0, from x0 - 30 mV to x0 + 30 mV.
proc cubic {x0 y0 c1 c2 c3} {
    set xs {}
    set ys {}
    for {set step -12} {$step <= 12} {incr step} {
        set u [expr {$step * 2.5e-3}]
        lappend xs [expr {$x0 + $u}]
        lappend ys [expr {$y0 + $c1 * $u + $c2 * $u ** 2 + $c3 * $u ** 3}]
    }
    list $xs $ys
}

# LINEAR ALGEBRA

test solve-known {a 3 x 3 system with a known answer, which needs a row swap} -body {
    model::Solve {{0 2 1} {1 1 1} {2 1 3}} {7 6 13}
} -match near -result {1 2 3}

test solve-singular {a singular system fails} -body {
    model::Solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

test solve-shape {a row of the wrong length fails} -body {
    model::Solve {{1 2} {3}} {1 2}
} -returnCodes error -match glob -result {*columns*}

test least-squares-line {points on a line give the line back} -body {
    model::LeastSquares {{1 0} {1 1} {1 2} {1 3}} {5 3 1 -1}
} -match near -result {5 -2}

test least-squares-short {fewer points than unknowns fail} -body {
    model::LeastSquares {{1 0 0}} {1}
} -returnCodes error -match glob -result {*unknowns*}

# CURVATURE

test curvature-known {a cubic about its rest point gives its coefficients} -body {
    lassign [cubic 0.45 7e-3 -0.06 0.3 -2.0] xs ys
    model::curvature $xs $ys 0.45 7e-3
} -match near -result {-0.06 0.3 -2.0}

test curvature-signs {opposite signs come back opposite} -body {
    lassign [cubic 0.45 7e-3 0.06 -0.3 2.0] xs ys
    model::curvature $xs $ys 0.45 7e-3
} -match near -result {0.06 -0.3 2.0}

test curvature-rest-point {the rest point offsets x and y, not the curve} -body {
    lassign [cubic 0.9 -2e-3 0.05 0.1 0.7] xs ys
    model::curvature $xs $ys 0.9 -2e-3
} -match near -result {0.05 0.1 0.7}

test curvature-few-points {too short a sweep fails} -body {
    model::curvature {1 2 3} {1 2 3} 2 2
} -returnCodes error -match glob -result {*9 or more*}

test curvature-flat {a sweep that does not move x fails} -body {
    model::curvature [lrepeat 10 0.4] [lrepeat 10 1e-3] 0.4 1e-3
} -returnCodes error -match glob -result {*does not move*}

test curvature-garbled {a garbled point fails} -body {
    lassign [cubic 0.45 7e-3 -0.06 0.3 -2.0] xs ys
    lset ys 3 1.2.3
    model::curvature $xs $ys 0.45 7e-3
} -returnCodes error -match glob -result {*not a finite number*}

test at-nearest {the value where the sweep is at its rest point} -body {
    model::at_nearest {-2e-4 -1e-4 0 1e-4} {0.41 0.43 0.45 0.47} 0.0
} -result 0.45

test at-nearest-missing {a sweep with no point at the rest point fails} -body {
    model::at_nearest {-2e-4 -1e-4 1e-4} {0.41 0.43 0.47} 0.0
} -returnCodes error -match glob -result {*no point*}

# NOISE

test white-flicker-known {white and flicker parts come back from two frequencies} -body {
    set white 4e-22
    set flicker 4e-14
    model::white_flicker 20e6 [expr {$white + $flicker / 20e6}] 200e6 [expr {$white + $flicker / 200e6}]
} -match near -result {4e-22 4e-14}

test white-flicker-rising {noise that rises with frequency is white at the upper frequency} -body {
    model::white_flicker 20e6 1e-21 200e6 2e-21
} -match near -result {2e-21 0.0}

test white-flicker-steep {noise that falls faster than 1/f fails} -body {
    model::white_flicker 20e6 1e-20 200e6 1e-22
} -returnCodes error -match glob -result {*faster than 1/f*}

test white-flicker-order {frequencies given the wrong way round fail} -body {
    model::white_flicker 200e6 1e-21 20e6 2e-21
} -returnCodes error -match glob -result {*not rising*}

test white-flicker-zero {a zero density fails} -body {
    model::white_flicker 20e6 0 200e6 1e-21
} -returnCodes error -match glob -result {*positive*}

test white-flicker-garbled {a garbled density fails} -body {
    model::white_flicker 20e6 nan 200e6 1e-21
} -returnCodes error -match glob -result {*not a finite number*}

test group-density {the squares of the matching elements add up} -body {
    set contributions {inoise_spectrum 1.0 onoise_spectrum 5e-11 m.xcg.x0.msky.id 3e-11 r.xcg.x1.x0.rbody 4e-11 m.xcs.x2.msky.id 7e-11}
    model::group_density $contributions {^(m|r)\.xcg\.}
} -match near -result 2.5e-21

test group-density-none {a pattern that matches nothing fails} -body {
    model::group_density {inoise_spectrum 1.0 onoise_spectrum 1e-11 m.xcs.x2.msky.id 1e-11} {^(m|r)\.xcg\.}
} -returnCodes error -match glob -result {*no element*}

test mirror-split-known {the diode side, fixed units and trimmed units come back from three codes} -body {
    set diode 5e-23
    set fixed 3e-22
    set unit 1.4e-22
    set points {}
    foreach n {2.03 2.58 3.05} {
        lappend points [list $n [expr {$n ** 2 * $diode + $fixed + ($n - 2.03) * $unit}]]
    }
    model::mirror_split 2.03 {*}$points
} -match near -result {5e-23 3e-22 1.4e-22}

test mirror-split-negative {densities that need a negative part fail} -body {
    model::mirror_split 2.0 {2.0 1e-21} {2.5 1e-21} {3.0 0.5e-21}
} -returnCodes error -match glob -result {*negative part*}

test mirror-split-garbled {a point without its density fails} -body {
    model::mirror_split 2.0 {2.0 1e-21} {2.5} {3.0 2e-21}
} -returnCodes error -match glob -result {*not a ratio and a density*}

# MIRROR AND OUTPUT

test bits-known {the fixed ratio and the four bits come back from 16 codes} -body {
    set bits {2.3 0.077 0.154 0.31 0.61}
    set ratios {}
    for {set code 0} {$code < 16} {incr code} {
        lappend ratios [model::ratio $bits $code]
    }
    model::bits $ratios
} -match near -result {2.3 0.077 0.154 0.31 0.61}

test ratio-code {code 5 turns on bits 0 and 2} -body {
    model::ratio {2.0 0.1 0.2 0.4 0.8} 5
} -match near -result 2.5

test bits-count {15 ratios fail} -body {
    model::bits [lrepeat 15 2.5]
} -returnCodes error -match glob -result {*not 16*}

test line-known {a line comes back} -body {
    model::line {2.0 2.5 3.0} {2.1e-3 2.35e-3 2.6e-3}
} -match near -result {1.1e-3 0.5e-3}

test pole-capacitance {6.283 mS at 1 GHz is 1 pF} -body {
    model::pole_capacitance [expr {2 * $model::pi * 1e-3}] 1e9
} -match near -result 1e-12

test pole-capacitance-negative {a negative pole fails} -body {
    model::pole_capacitance 6e-3 -1e9
} -returnCodes error -match glob -result {*positive*}

# The diode node's answer to the output: r = s*cfb / (gd + s*(cd + cfb)).
proc answer {gd cd cfb f} {
    set omega [expr {2 * $model::pi * $f}]
    model::Cdiv [list 0.0 [expr {$omega * $cfb}]] [list $gd [expr {$omega * ($cd + $cfb)}]]
}

test feedback-capacitance {cfb comes back from the diode node's answer} -body {
    model::feedback_capacitance 6.2e-3 0.63e-12 [answer 6.2e-3 0.63e-12 60e-15 500e6] 500e6
} -match near -result 60e-15

test output-admittance {the mirror's own go and co come back once cfb and the copy are taken out} -body {
    set f 500e6
    set omega [expr {2 * $model::pi * $f}]
    set r [answer 6.2e-3 0.63e-12 60e-15 $f]
    lassign $r rr ri
    set n 2.5
    set gd 6.2e-3
    # y = go + s*co + s*cfb*(1 - r) + n*gd*r
    set y [list [expr {1.8e-3 + $omega * 60e-15 * $ri + $n * $gd * $rr}] \
        [expr {$omega * 0.45e-12 + $omega * 60e-15 * (1 - $rr) + $n * $gd * $ri}]]
    model::output_admittance $y $r $n $gd 60e-15 $f
} -match near -result {1.8e-3 0.45e-12}

# RESULT

test worst-error {the greatest gap and its index} -body {
    model::worst_error {15.8 16.0 16.9} {15.9 16.3 17.0}
} -match near -result {0.3 1}

test worst-error-reversed {the gap is the same either way round} -body {
    model::worst_error {15.9 16.3 17.0} {15.8 16.0 16.9}
} -match near -result {0.3 1}

test worst-error-order {the worst may come last} -body {
    model::worst_error {15.8 16.0 16.9} {15.9 16.1 17.5}
} -match near -result {0.6 2}

test worst-error-lengths {lists of unequal length fail} -body {
    model::worst_error {15.8 16.0} {15.9}
} -returnCodes error -match glob -result {*transistor gains*}

test worst-error-garbled {a garbled gain fails} -body {
    model::worst_error {15.8 abc} {15.9 16.0}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
