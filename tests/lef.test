package require tcltest 2.5
namespace import ::tcltest::*

set test_directory [file dirname [file normalize [info script]]]
set root [file dirname $test_directory]
source [file join $root tcl lef.tcl]

set technology [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set cases [file join $test_directory cases]

# READER

test pins-1.1 {a pin without DIRECTION and USE reads as a signal input} -body {
    lef::pins $technology [file join $cases lef_no_use.txt]
} -result {vdd {SIGNAL INPUT} out {ANALOG OUTPUT}}

test pins-1.2 {a missing LEF fails} -body {
    lef::pins $technology [file join $cases no_such.lef]
} -returnCodes error -match glob -result {lef::pins: no *no_such.lef}

test pins-1.3 {a garbled LEF fails} -body {
    lef::pins $technology [file join $cases lef_garbled.txt]
} -returnCodes error -match glob -result {lef::pins: OpenROAD could not read *}

# COMPARISON

test compare-1.1 {a supply read as a signal input is reported} -body {
    lef::compare {vdd {SIGNAL INPUT} out {ANALOG OUTPUT}} {vdd {POWER INOUT} out {ANALOG OUTPUT}}
} -result {{vdd is SIGNAL INPUT, not POWER INOUT}}

test compare-1.2 {a missing pin and an extra pin are both reported} -body {
    lef::compare {a {SIGNAL INPUT} c {SIGNAL INPUT}} {a {SIGNAL INPUT} b {SIGNAL INPUT}}
} -result {{b missing} {c not expected}}

test compare-1.3 {input and output exchanged are reported in both orders} -body {
    list [lef::compare {a {ANALOG INPUT}} {a {ANALOG OUTPUT}}] [lef::compare {a {ANALOG OUTPUT}} {a {ANALOG INPUT}}]
} -result {{{a is ANALOG INPUT, not ANALOG OUTPUT}} {{a is ANALOG OUTPUT, not ANALOG INPUT}}}

# THE MACRO

# The chip's place and route takes vdd and vss to its power grid only when they carry their use.
test macro-1.1 {every pin of the macro's LEF has its use and direction} -body {
    set expected {
        vdd {POWER INOUT} vss {GROUND INOUT}
        inp {ANALOG INPUT} inn {ANALOG INPUT} iref {ANALOG INPUT}
        outp {ANALOG OUTPUT} outn {ANALOG OUTPUT}
        trim0 {SIGNAL INPUT} trim1 {SIGNAL INPUT} trim2 {SIGNAL INPUT} trim3 {SIGNAL INPUT}
        test {SIGNAL INPUT} gain0 {SIGNAL INPUT} gain1 {SIGNAL INPUT}
    }
    lef::compare [lef::pins $technology [file join $root build layout codina_lna.lef]] $expected
} -result {}

cleanupTests
