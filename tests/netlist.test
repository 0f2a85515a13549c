package require tcltest 2.5
namespace import ::tcltest::*

set test_directory [file dirname [file normalize [info script]]]
source [file join [file dirname $test_directory] tcl netlist.tcl]
source [file join [file dirname $test_directory] tcl spice.tcl]

set fingers [spice::slurp [file join $test_directory cases netlist_fingers.spice]]

proc instance {text name} {
    lsearch -inline -regexp [split $text \n] "^$name "
}

# MERGE

test merge-1.1 {a reversed finger joins, its junctions swapped, the means kept} -body {
    instance [netlist::merge $fingers] X0
} -result {X0 a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=4 as=4 pd=5 ps=5 m=2 mult=2}

test merge-1.2 {another width stays apart and alone} -body {
    instance [netlist::merge $fingers] X2
} -result {X2 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1 as=3 pd=2 ps=4}

test merge-1.3 {resistor units of one length join, another length stays apart} -body {
    list [instance [netlist::merge $fingers] X3] [instance [netlist::merge $fingers] X5]
} -result {{X3 a vss vss sky130_fd_pr__res_high_po_1p41 l=12.2 m=2 mult=2} {X5 a vss vss sky130_fd_pr__res_high_po_1p41 l=9.8}}

test merge-1.4 {parasitic capacitors, title and ports are kept, merged units gone} -body {
    set merged [netlist::merge $fingers]
    list [instance $merged Cw0] [lindex [split $merged \n] 0] [llength [regexp -all -inline -line {^X\S*} $merged]]
} -result {{Cw0 a b 1.5e-15} {* pair, extracted} 4}

test merge-1.5 {source-first finger alone is turned, not dropped} -body {
    instance [netlist::merge ".subckt one a b g\nX7 b g a vss sky130_fd_pr__nfet_01v8 ad=1 as=2 w=1 l=0.15\n.ends\n"] X7
} -result {X7 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=2 as=1}

test merge-2.1 {a parameter the merge would lose} -body {
    netlist::merge ".subckt one a b g\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2\n.ends\n"
} -returnCodes error -result {netlist: X0 has a parameter nf that a merge would lose}

test merge-2.2 {no .ends} -body {
    netlist::merge ".subckt one a b g\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
} -returnCodes error -result {netlist: no .ends after the last .subckt}

test merge-2.3 {junction on some units only} -body {
    netlist::merge ".subckt one a b g\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1\nX1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
} -returnCodes error -result {netlist: X0: ad is given on 1 of 2 units}

test merge-2.4 {MOS with three nodes} -body {
    netlist::merge ".subckt one a b g\nX0 a g b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
} -returnCodes error -result {netlist: X0 has 3 nodes, not 4}

test merge-2.5 {node after a parameter} -body {
    netlist::merge ".subckt one a b g\nX0 a g w=1 b vss sky130_fd_pr__nfet_01v8\n.ends\n"
} -returnCodes error -result {netlist: a node follows the parameters: X0 a g w=1 b vss sky130_fd_pr__nfet_01v8}

test merge-1.6 {suffixed junctions of dummies} -body {
    instance [netlist::merge ".subckt one vdd\nX0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5k as=2meg w=5 l=0.15\nX1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5k as=0 w=5 l=0.15\n.ends\n"] X0
} -result {X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1000 as=1e+06 m=2 mult=2}

test merge-2.6 {garbled junction} -body {
    netlist::merge ".subckt one a b g\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.5q w=1 l=0.15\n.ends\n"
} -returnCodes error -result {netlist: X0 ad is not a number: "1.5q"}

cleanupTests
