package require tcltest 2.5
namespace import ::tcltest::*

set test_directory [file dirname [file normalize [info script]]]
set case_directory [file join $test_directory cases]
source [file join [file dirname $test_directory] bench cmloop.tcl]

# HELPERS

proc case {name} {
    file join $::case_directory $name
}

set run_directory [exec mktemp -d -t codina_cmloop.XXXXXX]

proc run_file {name} {
    file join $::run_directory $name
}

proc margin_summary {result} {
    list [format %.3f [dict get $result margin_deg]] [format %.6g [dict get $result unity_hz]] \
        [format %.3f [dict get $result dc_gain_db]] [dict get $result crossings]
}

# COMPLEX ARITHMETIC

proc complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc complex_times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc complex_distance {a b} {
    lassign $a ar ai
    lassign $b br bi
    expr {hypot($ar - $br, $ai - $bi)}
}

proc complex_size {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# LOOP MODELS

proc log_grid {start stop per_decade} {
    set freqs {}
    set steps [expr {round(log10($stop / double($start)) * $per_decade)}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend freqs [expr {$start * 10 ** (double($k) / $per_decade)}]
    }
    return $freqs
}

# gain / ((1 + jf/p1)(1 + jf/p2)...)
proc pole_gain {gain poles freq} {
    set value [list $gain 0.0]
    foreach pole $poles {
        set value [complex_divide $value [list 1.0 [expr {$freq / $pole}]]]
    }
    return $value
}

proc pole_gains {gain poles freqs} {
    lmap freq $freqs {pole_gain $gain $poles $freq}
}

# Unity-gain frequency by bisection in log f, and the margin from the exact phase
proc pole_margin {gain poles} {
    set low -3.0
    set high 15.0
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[complex_size [pole_gain $gain $poles [expr {10 ** $middle}]]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unity [expr {10 ** $low}]
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($unity / $pole) * 180 / acos(-1)}]
    }
    list $unity [expr {180 + $phase}]
}

# Gains from magnitudes in dB and phases in degrees
proc polar_gains {magnitudes phases} {
    set degree [expr {acos(-1) / 180}]
    lmap db $magnitudes deg $phases {
        set size [expr {10 ** ($db / 20.0)}]
        list [expr {$size * cos($deg * $degree)}] [expr {$size * sin($deg * $degree)}]
    }
}

proc admittance {conductance_and_capacitance freq} {
    lassign $conductance_and_capacitance conductance capacitance
    list $conductance [expr {2 * acos(-1) * $freq * $capacitance}]
}

# Both injection runs at a break with {G C} on the driver side (vcmfb) and on the load side
# (vcmgate), and a transconductance gm, given as {gain poles}, that draws current out of
# vcmfb in proportion to vcmgate. With D = Ydriver + Yload + gm, node equations give
# V1 = -(Yload + gm) / D, I1 = Yload Ydriver / D, V2 = 1 / D and I2 = Yload / D, and the
# loop gain is gm / (Ydriver + Yload).
proc tian_runs {freqs driver load gm} {
    set v1s {}
    set i1s {}
    set v2s {}
    set i2s {}
    foreach freq $freqs {
        set ys [admittance $driver $freq]
        set yl [admittance $load $freq]
        set g [pole_gain {*}$gm $freq]
        set total [complex_add [complex_add $ys $yl] $g]
        lappend v1s [complex_divide [complex_times {-1.0 0.0} [complex_add $yl $g]] $total]
        lappend i1s [complex_divide [complex_times $yl $ys] $total]
        lappend v2s [complex_divide {1.0 0.0} $total]
        lappend i2s [complex_divide $yl $total]
    }
    list [list $freqs $v1s $i1s] [list $freqs $v2s $i2s]
}

proc tian_loop_gains {freqs driver load gm} {
    lmap freq $freqs {
        complex_divide [pole_gain {*}$gm $freq] [complex_add [admittance $driver $freq] [admittance $load $freq]]
    }
}

proc worst_distance {gains expected} {
    set worst 0.0
    foreach gain $gains value $expected {
        set worst [expr {max($worst, [complex_distance $gain $value] / [complex_size $value])}]
    }
    return $worst
}

# TOY LOOP IN NGSPICE

# tests/cases/cmloop_toy.sp: a 1 mS stage into 10k and 1 pF, then 2 mS back into vcmfb,
# which holds 1k and 2 pF; vcmgate holds 4k and 0.5 pF. Its loop gain is
# 16 / ((1 + jf/p1)(1 + jf/p2)) with p1 from 10k and 1 pF, p2 from 800 ohm and 2.5 pF.
set toy_gain 16.0
set toy_poles [list [expr {1 / (2 * acos(-1) * 10e3 * 1e-12)}] [expr {1.25e-3 / (2 * acos(-1) * 2.5e-12)}]]

proc toy_runs {} {
    if {![info exists ::toy_runs]} {
        set here [pwd]
        cd $::run_directory
        try {
            exec ngspice -b [case cmloop_toy.sp] 2>@1
        } finally {
            cd $here
        }
        set ::toy_runs [list [cmloop::read_injection [run_file cmloop_toy_voltage.data]] \
            [cmloop::read_injection [run_file cmloop_toy_current.data]]]
    }
    return $::toy_runs
}

# SUBCKT_PORTS

set cells {* cells
.subckt cmfb_trim a b vdd vss
.ends cmfb_trim
.subckt cmfb outp outn dp dn vcmfb vcmgate vbtail vdd vss
m1 x y z w nfet
.ends cmfb
}

test subckt_ports-1.1 {ports of one cell, a longer name beside it ignored} -body {
    cmloop::subckt_ports $cells cmfb
} -result {outp outn dp dn vcmfb vcmgate vbtail vdd vss}

test subckt_ports-1.2 {upper-case definition} -body {
    cmloop::subckt_ports ".SUBCKT CMFB a vcmfb vcmgate\n.ENDS\n" cmfb
} -result {a vcmfb vcmgate}

test subckt_ports-2.1 {cell not defined} -body {
    cmloop::subckt_ports $cells bias
} -returnCodes error -match glob -result {subckt_ports: 0 definitions of bias, not 1}

test subckt_ports-2.2 {cell defined twice} -body {
    cmloop::subckt_ports "$cells.subckt cmfb a b\n.ends\n" cmfb
} -returnCodes error -match glob -result {subckt_ports: 2 definitions of cmfb, not 1}

# OPEN_LOOP

set cmfb_ports {outp outn dp dn vcmfb vcmgate vbtail vdd vss}

set top {* toy top level
.subckt toy inp inn outp outn vdd vss
xamp inp inn outp outn dp dn cmnet vdd vss amp
xcm outp outn dp dn cmnet cmnet tail vdd vss cmfb
rtail tail vss 10k
.ends toy
}

test open_loop-1.1 {vcmgate position renamed, probe before .ends} -body {
    cmloop::open_loop $top $cmfb_ports
} -result {* toy top level
.subckt toy inp inn outp outn vdd vss
xamp inp inn outp outn dp dn cmnet vdd vss amp
xcm outp outn dp dn cmnet vcmgate tail vdd vss cmfb
rtail tail vss 10k
* LOOP PROBE
vprobe vcmgate cmnet dc 0 ac {probe_volts}
iprobe 0 cmnet dc 0 ac {probe_amps}

.ends toy
}

test open_loop-1.2 {vcmgate ahead of vcmfb in the port order} -body {
    cmloop::open_loop ".subckt toy a b\nXCM loop a b loop CMFB\n.ends toy\n" {vcmgate x y vcmfb}
} -result {.subckt toy a b
XCM vcmgate a b loop CMFB
* LOOP PROBE
vprobe vcmgate loop dc 0 ac {probe_volts}
iprobe 0 loop dc 0 ac {probe_amps}

.ends toy
}

test open_loop-2.1 {no cmfb instance} -body {
    cmloop::open_loop [string map {" cmfb\n" " cmfb_spare\n"} $top] $cmfb_ports
} -returnCodes error -match glob -result {open_loop: no cmfb instance before .ends}

test open_loop-2.2 {two cmfb instances} -body {
    cmloop::open_loop [string map {"rtail " "xcm2 outp outn dp dn cmnet cmnet tail vdd vss cmfb\nrtail "} $top] $cmfb_ports
} -returnCodes error -match glob -result {open_loop: 2 cmfb instances and 1 .ends lines*}

test open_loop-2.3 {vcmgate not tied to vcmfb} -body {
    cmloop::open_loop [string map {"cmnet cmnet tail" "cmnet cmgate tail"} $top] $cmfb_ports
} -returnCodes error -match glob -result {open_loop: the cmfb instance does not tie vcmgate to vcmfb: xcm *}

test open_loop-2.4 {instance short of a node} -body {
    cmloop::open_loop [string map {"cmnet cmnet tail vdd vss" "cmnet cmnet tail vdd"} $top] $cmfb_ports
} -returnCodes error -match glob -result {open_loop: the cmfb instance has 8 nodes for 9 ports*}

test open_loop-2.5 {a net already named vcmgate} -body {
    cmloop::open_loop [string map {"rtail tail" "rtail vcmgate"} $top] $cmfb_ports
} -returnCodes error -match glob -result {open_loop: the top level already has a net vcmgate*}

test open_loop-2.6 {ports without vcmgate} -body {
    cmloop::open_loop $top {outp outn dp dn vcmfb vcm vbtail vdd vss}
} -returnCodes error -match glob -result {open_loop: the cmfb ports * lack vcmfb or vcmgate}

test open_loop-2.7 {no .ends} -body {
    cmloop::open_loop [string map {".ends toy" ""} $top] $cmfb_ports
} -returnCodes error -match glob -result {open_loop: 1 cmfb instances and 0 .ends lines*}

test open_loop-2.8 {two .ends} -body {
    cmloop::open_loop "$top.subckt spare a\n.ends spare\n" $cmfb_ports
} -returnCodes error -match glob -result {open_loop: 1 cmfb instances and 2 .ends lines*}

# READ_INJECTION

test read_injection-1.1 {frequencies, then voltage and current as pairs} -body {
    lassign [cmloop::read_injection [case cmloop_injection.txt]] freqs volts amps
    list $freqs [lindex $volts 2] [lindex $amps 1]
} -result {{1000.0 10000.0 100000.0} {-0.952938581 0.00139804289} {1.17605722e-5 4.54842021e-7}}

test read_injection-2.1 {four columns} -body {
    cmloop::read_injection [case cmloop_four_columns.txt]
} -returnCodes error -match glob -result {read_injection: *cmloop_four_columns.txt has 4 columns, not 5}

test read_injection-2.2 {a scale column for each vector} -body {
    cmloop::read_injection [case cmloop_scale_per_vector.txt]
} -returnCodes error -match glob -result {read_injection: *has 8 columns, not 5}

test read_injection-2.3 {repeated frequency} -body {
    cmloop::read_injection [case cmloop_repeated_frequency.txt]
} -returnCodes error -match glob -result {read_injection: *frequency 10000.0 does not rise above 10000.0}

test read_injection-2.4 {falling frequency} -body {
    cmloop::read_injection [case cmloop_falling_frequency.txt]
} -returnCodes error -match glob -result {read_injection: *frequency 1000.0 does not rise above 10000.0}

test read_injection-2.5 {zero frequency} -body {
    cmloop::read_injection [case cmloop_zero_frequency.txt]
} -returnCodes error -match glob -result {read_injection: *frequency 0.0 does not rise above 0.0}

test read_injection-2.6 {nan current} -body {
    cmloop::read_injection [case cmloop_nan_current.txt]
} -returnCodes error -match glob -result {read_columns: *line 2: field is not a finite number: "nan"}

test read_injection-2.7 {missing file} -body {
    cmloop::read_injection [case cmloop_no_such_run.txt]
} -returnCodes error -match glob -result {read_columns: cannot open *cmloop_no_such_run.txt*}

# TIMES

test Times-1.1 {complex product} -body {
    list [cmloop::Times {2.0 3.0} {4.0 -5.0}] [cmloop::Times {4.0 -5.0} {2.0 3.0}]
} -result {{23.0 2.0} {23.0 2.0}}

# LOOP_GAIN

set model_freqs [log_grid 1e5 1e10 10]

test loop_gain-1.1 {loaded on both sides of the break, known answer} -body {
    set driver {1e-3 2e-12}
    set load {2.5e-4 0.5e-12}
    set gm {20e-3 {300e6}}
    lassign [cmloop::loop_gain {*}[tian_runs $model_freqs $driver $load $gm]] freqs gains
    list [expr {$freqs eq $model_freqs}] [format %.4f [lindex $gains 0 0]] \
        [expr {[worst_distance $gains [tian_loop_gains $model_freqs $driver $load $gm]] < 1e-9}]
} -result {1 16.0000 1}

test loop_gain-1.2 {positive feedback gives a negative loop gain} -body {
    set driver {1e-3 2e-12}
    set load {2.5e-4 0.5e-12}
    set gm {-5e-3 {300e6}}
    lassign [cmloop::loop_gain {*}[tian_runs $model_freqs $driver $load $gm]] freqs gains
    list [format %.4f [lindex $gains 0 0]] \
        [expr {[worst_distance $gains [tian_loop_gains $model_freqs $driver $load $gm]] < 1e-9}]
} -result {-4.0000 1}

test loop_gain-1.3 {injection quantities of the toy loop in ngspice match the closed form} -body {
    lassign [toy_runs] voltage_run current_run
    set freqs [lindex $voltage_run 0]
    set gm [list 20e-3 [lrange $::toy_poles 0 0]]
    lassign [tian_runs $freqs {1e-3 2e-12} {2.5e-4 0.5e-12} $gm] voltage_model current_model
    set worst {}
    foreach k {1 2} {
        lappend worst [expr {[worst_distance [lindex $voltage_run $k] [lindex $voltage_model $k]] < 1e-6}]
        lappend worst [expr {[worst_distance [lindex $current_run $k] [lindex $current_model $k]] < 1e-6}]
    }
    list [llength $freqs] $worst
} -result {201 {1 1 1 1}}

test loop_gain-1.4 {toy loop in ngspice} -body {
    lassign [cmloop::loop_gain {*}[toy_runs]] freqs gains
    list [format %.3f [lindex $gains 0 0]] \
        [expr {[worst_distance $gains [pole_gains $toy_gain $toy_poles $freqs]] < 1e-4}]
} -result {15.999 1}

test loop_gain-2.1 {runs of different length} -body {
    set voltage_run [lindex [tian_runs {1e6 1e7 1e8} {1e-3 0} {1e-4 0} {1e-2 1e9}] 0]
    set current_run [lindex [tian_runs {1e6 1e7} {1e-3 0} {1e-4 0} {1e-2 1e9}] 1]
    cmloop::loop_gain $voltage_run $current_run
} -returnCodes error -match glob -result {loop_gain: the runs have 3 and 2 frequencies}

test loop_gain-2.2 {runs on different frequencies} -body {
    set voltage_run [lindex [tian_runs {1e6 1e7 1e8} {1e-3 0} {1e-4 0} {1e-2 1e9}] 0]
    set current_run [lindex [tian_runs {1e6 1.001e7 1e8} {1e-3 0} {1e-4 0} {1e-2 1e9}] 1]
    cmloop::loop_gain $voltage_run $current_run
} -returnCodes error -match glob -result {loop_gain: the runs differ in frequency, 1e7 and 1.001e7}

test loop_gain-2.3 {vanishing denominator} -body {
    cmloop::loop_gain {{1e6} {{-1.0 0.0}} {{0.0 0.0}}} {{1e6} {{0.0 0.0}} {{0.0 0.0}}}
} -returnCodes error -match glob -result {loop_gain: the denominator vanishes at 1e6 Hz}

test loop_gain-2.4 {garbled voltage} -body {
    cmloop::loop_gain {{1e6} {{-0.5 abc}} {{0.0 0.0}}} {{1e6} {{0.0 0.0}} {{0.0 0.0}}}
} -returnCodes error -match glob -result {*}

# UNWRAP_DEG

proc unwrapped {phases} {
    lmap phase [cmloop::unwrap_deg $phases] {format %.1f $phase}
}

test unwrap_deg-1.1 {falling phase through several turns} -body {
    unwrapped {10 -170 170 -10 -100 150}
} -result {10.0 -170.0 -190.0 -370.0 -460.0 -570.0}

test unwrap_deg-1.2 {rising phase} -body {
    unwrapped {170 -170 -10}
} -result {170.0 190.0 350.0}

test unwrap_deg-1.3 {out past -180 and back} -body {
    unwrapped {-170 170 -170}
} -result {-170.0 -190.0 -170.0}

test unwrap_deg-1.4 {a step of exactly 180 degrees is kept} -body {
    list [unwrapped {0 180}] [unwrapped {0 -180}]
} -result {{0.0 180.0} {0.0 -180.0}}

test unwrap_deg-1.5 {no phases} -body {
    cmloop::unwrap_deg {}
} -result {}

# MARGIN

test margin-1.1 {two poles three decades apart} -body {
    set freqs [log_grid 1 1e9 50]
    set result [cmloop::margin $freqs [pole_gains 100 {1e3 1e6} $freqs]]
    lassign [pole_margin 100 {1e3 1e6}] unity margin
    list [expr {abs([dict get $result margin_deg] - $margin) < 0.5}] \
        [expr {abs([dict get $result unity_hz] / $unity - 1) < 5e-3}] \
        [format %.1f $margin] [format %.3f [dict get $result dc_gain_db]] [dict get $result crossings]
} -result {1 1 84.9 40.000 1}

test margin-1.2 {two poles two decades apart} -body {
    set freqs [log_grid 1 1e9 50]
    set result [cmloop::margin $freqs [pole_gains 1000 {1e3 1e5} $freqs]]
    lassign [pole_margin 1000 {1e3 1e5}] unity margin
    list [expr {abs([dict get $result margin_deg] - $margin) < 0.5}] \
        [expr {abs([dict get $result unity_hz] / $unity - 1) < 5e-3}] [format %.1f $margin]
} -result {1 1 18.2}

test margin-1.3 {three poles, phase past -180 at unity} -body {
    set freqs [log_grid 1 1e9 50]
    set result [cmloop::margin $freqs [pole_gains 1000 {1e3 1e4 1e4} $freqs]]
    lassign [pole_margin 1000 {1e3 1e4 1e4}] unity margin
    list [expr {abs([dict get $result margin_deg] - $margin) < 0.5}] \
        [expr {abs([dict get $result unity_hz] / $unity - 1) < 5e-3}] [format %.1f $margin]
} -result {1 1 -64.1}

# Magnitude and phase are straight in log f between points, as margin interpolates
# them, so each crossing is known exactly: the first at three quarters of its step,
# the second at one quarter.
set crossing_freqs {1e3 1e4 1e5 1e6 1e7}
set crossing_magnitudes {30 -10 -10 30 30}

test margin-1.4 {two crossings, the first worse} -body {
    margin_summary [cmloop::margin $crossing_freqs [polar_gains $crossing_magnitudes {-80 -140 -120 -60 -60}]]
} -result {55.000 5623.41 30.000 2}

test margin-1.5 {two crossings, the second worse} -body {
    margin_summary [cmloop::margin $crossing_freqs [polar_gains $crossing_magnitudes {-20 -60 -150 -120 -120}]]
} -result {37.500 177828 30.000 2}

test margin-1.6 {toy loop in ngspice} -body {
    set result [cmloop::margin {*}[cmloop::loop_gain {*}[toy_runs]]]
    lassign [pole_margin $toy_gain $toy_poles] unity margin
    list [expr {abs([dict get $result margin_deg] - $margin) < 0.5}] \
        [expr {abs([dict get $result unity_hz] / $unity - 1) < 5e-3}] \
        [format %.1f $margin] [format %.3f [dict get $result dc_gain_db]] [dict get $result crossings]
} -result {1 1 38.2 24.082 1}

test margin-2.1 {gain never falls to 0 dB} -body {
    set freqs [log_grid 1 1e4 20]
    cmloop::margin $freqs [pole_gains 100 {1e3} $freqs]
} -returnCodes error -match glob -result {margin: the loop gain never falls to 0 dB up to 10000* Hz*}

test margin-2.2 {gain at 0 dB at the first frequency} -body {
    cmloop::margin {1e3 1e4} {{1.0 0.0} {0.5 -0.1}}
} -returnCodes error -match glob -result {margin: the loop gain at 1e3 Hz is 0.0 dB, not above 0 dB}

test margin-2.3 {gain below 0 dB at the first frequency} -body {
    cmloop::margin {1e3 1e4} {{0.5 0.0} {0.2 -0.1}}
} -returnCodes error -match glob -result {margin: the loop gain at 1e3 Hz is -6.02* dB, not above 0 dB}

test margin-2.4 {positive feedback at the first frequency} -body {
    set freqs [log_grid 1 1e9 50]
    cmloop::margin $freqs [pole_gains -100 {1e3 1e6} $freqs]
} -returnCodes error -match glob -result {margin: the loop gain at 1.0 Hz has a phase of 179.9* degrees, so the loop is not negative feedback}

test margin-2.5 {phase of -90 degrees at the first frequency} -body {
    cmloop::margin {1e3 1e4} {{0.0 -100.0} {0.0 -0.1}}
} -returnCodes error -match glob -result {margin: * has a phase of -90.0 degrees, so the loop is not negative feedback}

test margin-2.6 {one frequency} -body {
    cmloop::margin {1e3} {{100.0 0.0}}
} -returnCodes error -match glob -result {margin: 1 frequencies and 1 gains}

test margin-2.7 {more gains than frequencies} -body {
    cmloop::margin {1e3 1e4} {{100.0 0.0} {10.0 -1.0} {0.1 -0.1}}
} -returnCodes error -match glob -result {margin: 2 frequencies and 3 gains}

test margin-2.8 {zero gain} -body {
    cmloop::margin {1e3 1e4 1e5} {{100.0 0.0} {0.0 0.0} {0.1 -0.1}}
} -returnCodes error -match glob -result {margin: the loop gain is 0}

test margin-2.9 {garbled gain} -body {
    cmloop::margin {1e3 1e4} {{100.0 0.0} {0.1 nan}}
} -returnCodes error -match glob -result {*}

file delete -force $run_directory
cleanupTests
