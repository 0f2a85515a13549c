package require tcltest 2.5
namespace import ::tcltest::*

set test_directory [file dirname [file normalize [info script]]]
source [file join [file dirname $test_directory] tcl breakdown.tcl]
source [file join [file dirname $test_directory] tcl spice.tcl]

set known [spice::slurp [file join $test_directory cases breakdown_log.txt]]

# F - 1 of the known log: 1e-18 / (4 k 290 100) = 0.6244 in all, shared as the squares of
# 12, 4, 8 and 4 nV against 20 nV
proc share {log name} {
    format %.4f [dict get [breakdown::factors [breakdown::contributions $log] 100.0] $name]
}

# CONTRIBUTIONS

test contributions-1.1 {components and totals only, device totals and other vectors left out} -body {
    lsort [dict keys [breakdown::contributions $known]]
} -result {inoise_spectrum m.xlna.xcs.xm2p.msky130_fd_pr__nfet_01v8.1overf m.xlna.xcs.xm2p.msky130_fd_pr__nfet_01v8.id onoise_spectrum r.xlna.xcg.xrsp.rbody r.xlna.xload.xrl.rhead}

test contributions-2.1 {missing input noise} -body {
    breakdown::contributions [string map {inoise_spectrum other} $known]
} -returnCodes error -result {contributions: no inoise_spectrum in the log}

test contributions-2.2 {garbled value} -body {
    breakdown::contributions [string map {8.0e-09 8.0e-0x} $known]
} -returnCodes error -match glob -result {contributions: r.xlna.xcg.xrsp.rbody is not a finite number*}

test contributions-2.3 {element given twice} -body {
    breakdown::contributions "$known\nonoise_r.xlna.xload.xrl.rhead = 1e-9\n"
} -returnCodes error -result {contributions: r.xlna.xload.xrl.rhead given twice}

test contributions-2.4 {empty log} -body {
    breakdown::contributions ""
} -returnCodes error -result {contributions: no inoise_spectrum in the log}

# FACTORS

test factors-1.1 {total from the input noise} -body {
    share $known total
} -result 0.6244

test factors-1.2 {CS channel from the thermal part} -body {
    share $known cs_channel
} -result 0.2248

test factors-1.3 {CS flicker apart from the channel} -body {
    share $known cs_flicker
} -result 0.0250

test factors-1.4 {sink degeneration} -body {
    share $known cg_sinks
} -result 0.0999

test factors-1.5 {load falls to other} -body {
    share $known other
} -result 0.0250

test factors-1.6 {empty group is zero} -body {
    share $known mirror
} -result 0.0000

test factors-2.1 {zero output noise} -body {
    breakdown::factors [dict create inoise_spectrum 1e-9 onoise_spectrum 0] 100.0
} -returnCodes error -result {factors: the total noise must be above 0}

# GROUPS

test group-1.1 {mirror resistor} -body {
    breakdown::group r.xlna.xmir.xrdp.rbody
} -result mirror

test group-1.2 {CG device is the residue, not the sink} -body {
    list [breakdown::group m.xlna.xcg.xm1n.msky130_fd_pr__nfet_01v8.id] [breakdown::group m.xlna.xcg.xmsn.msky130_fd_pr__nfet_01v8.id]
} -result {cg_residue cg_sinks}

test group-1.3 {CS cascode is not the CS device} -body {
    breakdown::group m.xlna.xcs.xm2cp.msky130_fd_pr__nfet_01v8.id
} -result other

cleanupTests
