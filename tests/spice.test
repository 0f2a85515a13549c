package require tcltest 2.5
namespace import ::tcltest::*

set test_directory [file dirname [file normalize [info script]]]
source [file join [file dirname $test_directory] tcl spice.tcl]

# HELPERS

set run_directory [exec mktemp -d -t codina_spice.XXXXXX]

proc run_file {name} {
    file join $::run_directory $name
}

proc with_environment {name value script} {
    set had [info exists ::env($name)]
    if {$had} {
        set saved $::env($name)
    }
    if {$value eq "<unset>"} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        if {$had} {
            set ::env($name) $saved
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

set sink_log {Circuit: * Codina common-mode loop at code 0
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
sink_p_current = 1.234560e-03
sink_n_current = -2.500000e-04
sink_p_current_max = 9.000000e-03
cm.gain = 4.000000e+01
cmxgain = 7.000000e+00
}

# VALUE

test value-1.1 {one line, a longer name beside it ignored} -body {
    spice::value $sink_log sink_p_current
} -result 1.234560e-03

test value-1.2 {negative number} -body {
    spice::value $sink_log sink_n_current
} -result -2.500000e-04

test value-1.3 {dot in the name matches a dot only} -body {
    spice::value $sink_log cm.gain
} -result 4.000000e+01

test value-2.1 {name absent} -body {
    spice::value $sink_log sink_q_current
} -returnCodes error -match glob -result {value: 0 lines give sink_q_current, not 1}

test value-2.2 {name printed twice} -body {
    spice::value "$sink_log\nsink_n_current = -2.6e-04\n" sink_n_current
} -returnCodes error -match glob -result {value: 2 lines give sink_n_current, not 1}

test value-2.3 {nan} -body {
    spice::value "sink_p_current = nan\n" sink_p_current
} -returnCodes error -match glob -result {value: sink_p_current is not a number: nan}

test value-2.4 {negative nan} -body {
    spice::value "sink_p_current = -nan\n" sink_p_current
} -returnCodes error -match glob -result {value: sink_p_current is not a number: -nan}

test value-2.5 {garbled number} -body {
    spice::value "sink_p_current = 1.2.3e-03\n" sink_p_current
} -returnCodes error -match glob -result {value: sink_p_current is not a number: 1.2.3e-03}

test value-2.6 {number followed by a unit} -body {
    spice::value "sink_p_current = 1.2e-03 A\n" sink_p_current
} -returnCodes error -match glob -result {value: 0 lines give sink_p_current, not 1}

test value-2.7 {infinity} -body {
    spice::value "sink_p_current = inf\n" sink_p_current
} -returnCodes error -match glob -result {value: sink_p_current is not a number: inf}

# ENVIRONMENT

test environment-1.1 {set variable} -body {
    with_environment CODINA_SPICE_TEST run/folder {
        spice::environment CODINA_SPICE_TEST
    }
} -result run/folder

test environment-2.1 {unset variable} -body {
    with_environment CODINA_SPICE_TEST <unset> {
        spice::environment CODINA_SPICE_TEST
    }
} -returnCodes error -match glob -result {CODINA_SPICE_TEST is not set*}

test environment-2.2 {empty variable} -body {
    with_environment CODINA_SPICE_TEST "" {
        spice::environment CODINA_SPICE_TEST
    }
} -returnCodes error -match glob -result {CODINA_SPICE_TEST is not set*}

# SIMULATE

test simulate-1.1 {clean run returns its log, leaves deck and log, and comes back} -setup {
    set start [pwd]
    cd $test_directory
} -body {
    set log [spice::simulate $run_directory divider \
        "* divider\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nlet half = v(a) / 2\nprint half\n.endc\n.end\n"]
    list [spice::value $log half] [file exists [run_file divider.sp]] [file exists [run_file divider.log]] \
        [expr {[pwd] eq $test_directory}]
} -cleanup {
    cd $start
} -result {1.000000e+00 1 1 1}

test simulate-2.1 {error line from a control command} -body {
    spice::simulate $run_directory bad_let \
        "* bad let\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet y = nosuch * 2\n.endc\n.end\n"
} -returnCodes error -match glob -result {bad_let.sp: Error*}

test simulate-2.2 {missing vector warns only, and still fails} -body {
    spice::simulate $run_directory bad_print \
        "* bad print\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nosuch)\n.endc\n.end\n"
} -returnCodes error -match glob -result {bad_print.sp: Warning from checkvalid*}

test simulate-2.3 {ngspice exits with an error status} -body {
    spice::simulate $run_directory bad_include \
        "* bad include\n.include no_such_file.sp\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
} -returnCodes error -match glob -result "ngspice failed on bad_include.sp, see $run_directory/bad_include.log"

test simulate-2.4 {the failed run's log is kept} -body {
    catch {
        spice::simulate $run_directory bad_model \
            "* bad model\nv1 a 0 1\nd1 a 0 nomodel\n.op\n.end\n"
    }
    spice::slurp [run_file bad_model.log]
} -match glob -result {*can't find model 'nomodel'*}

test simulate-2.5 {working directory restored after a failure} -setup {
    set start [pwd]
    cd $test_directory
} -body {
    catch {
        spice::simulate $run_directory bad_include \
            "* bad include\n.include no_such_file.sp\nv1 a 0 1\n.op\n.end\n"
    }
    expr {[pwd] eq $test_directory}
} -cleanup {
    cd $start
} -result 1

test simulate-2.6 {missing run directory} -body {
    spice::simulate [run_file no_such_directory] divider "* divider\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
} -returnCodes error -match glob -result {couldn't open*no_such_directory*}

# DEVICES

set extracted [spice::slurp [file join $test_directory cases devices_extracted.spice]]

test devices-1.1 {fingers in either orientation, other cells ignored} -body {
    spice::devices $extracted cg_pair dp vbcg inp
} -result {x0 x17}

test devices-1.2 {the other half} -body {
    spice::devices $extracted cg_pair dn vbcg inn
} -result {x5}

test devices-1.3 {schematic instance, case folded} -body {
    spice::devices ".SUBCKT cg_pair inp dp\nxm1p dp vbcg inp vss sky130_fd_pr__nfet_01v8 w=100 l=0.15\n.ends\n" cg_pair dp vbcg inp
} -result {xm1p}

test devices-2.1 {gate on another net finds nothing} -body {
    spice::devices $extracted cg_pair inp vbcg sp
} -returnCodes error -result {devices: no device in cg_pair between inp and sp with its gate on vbcg}

test devices-2.2 {missing cell} -body {
    spice::devices $extracted cs_pair dp vbcg inp
} -returnCodes error -result {devices: 0 definitions of cs_pair, not 1}

test devices-2.3 {resistor with matching nets is no device} -body {
    spice::devices $extracted cg_pair sp vss vss
} -returnCodes error -result {devices: no device in cg_pair between sp and vss with its gate on vss}

file delete -force $run_directory
cleanupTests
