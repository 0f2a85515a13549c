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

test merge-1.3 {resistor units of one length join as the generic resistor, another length stays apart} -body {
    list [instance [netlist::merge $fingers] X3] [instance [netlist::merge $fingers] X5]
} -result {{X3 a vss vss sky130_fd_pr__res_high_po w=1.41 l=12.2 m=2 mult=2} {X5 a vss vss sky130_fd_pr__res_high_po_1p41 l=9.8}}

test merge-1.7 {a joined resistor group of another width keeps its width} -body {
    instance [netlist::merge ".subckt one a\nX0 a vss vss sky130_fd_pr__res_high_po_5p73 l=0.51\nX1 a vss vss sky130_fd_pr__res_high_po_5p73 l=0.51\n.ends\n"] X0
} -result {X0 a vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51 m=2 mult=2}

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

# HIERARCHICAL TOP LEVEL

set hierarchy [spice::slurp [file join $test_directory cases netlist_hierarchy.spice]]
set flat [spice::slurp [file join $test_directory cases netlist_flat.spice]]
set leaves [dict create amp [spice::slurp [file join $test_directory cases netlist_leaf.spice]]]
set schematic {top {in out vss} amp {in out vss}}

test top-1.1 {ports and instance nodes follow the schematic's order, the substrate is vss} -body {
    set lines [split [netlist::top $hierarchy $flat top $schematic $leaves] \n]
    list [lindex $lines 1] [instance [join $lines \n] xa] [instance [join $lines \n] xb]
} -result {{.subckt top in out vss} {xa in out vss amp} {xb mid bias vss amp}}

# in out: 0.75 - 0.5 of xa; out vss: 3 - 1 of xa; in vss: 0.25 to a/net_7 less xa's 0.125;
# bias mid: 0.5 less xb's 0.5, none; bias vss: 0.5 less xb's 1 and mid vss: xb's 0.125 to its
# inner net, both below zero
test top-1.2 {route capacitors are the flat extraction's less the leaves', in farads} -body {
    regexp -all -inline -line {^C\S+ .*$} [netlist::top $hierarchy $flat top $schematic $leaves]
} -result {{Croute0 in out 2.5e-16} {Croute1 in vss 1.25e-16} {Croute2 out vss 2e-15}}

test top-1.3 {a residue below zero is left out and summed} -body {
    lsearch -inline [split [netlist::top $hierarchy $flat top $schematic $leaves] \n] {\* left out*}
} -result {* left out: 2 negative residues, -0.625 fF in all}

test top-1.4 {the leaves' definitions stay out} -body {
    regexp -all -line {^\.subckt} [netlist::top $hierarchy $flat top $schematic $leaves]
} -result 1

test top-1.5 {a flat extraction equal to its leaves leaves no route} -body {
    set same ".subckt top_flat vss in out\nC0 in out 0.5f\nC1 out vss 1f\nC2 mid bias 0.5f\nC3 bias vss 1f\nC4 in a/x 0.125f\nC5 mid b/x 0.125f\n.ends\n"
    regexp -all -line {^C} [netlist::top $hierarchy $same top $schematic $leaves]
} -result 0

test top-1.7 {each net's capacitance agrees with the flat extraction} -body {
    set merged [netlist::top $hierarchy $flat top $schematic $leaves]
    lmap net {in out} {
        format %.4g [expr {1e15 * [netlist::net_capacitance $merged top $leaves $net]}]
    }
} -result {1 3.75}

test top-1.6 {port lists of schematic files} -body {
    netlist::schematic_ports [list [file join $test_directory cases netlist_fingers.spice]]
} -result {pair {a b g vss}}

test top-2.1 {no top cell} -body {
    netlist::top $hierarchy $flat core $schematic $leaves
} -returnCodes error -result {netlist: no .subckt core}

test top-2.2 {a port the layout lacks} -body {
    netlist::top $hierarchy $flat top {top {in out vss vdd} amp {in out vss}} $leaves
} -returnCodes error -result {netlist: top has ports "vss in out" in the layout and "in out vss vdd" in the schematic}

test top-2.3 {an instance of a cell with no schematic} -body {
    netlist::top $hierarchy $flat top {top {in out vss}} $leaves
} -returnCodes error -result {netlist: xa is an instance of amp, which is no schematic cell}

test top-2.4 {a schematic port left unconnected} -body {
    netlist::top $hierarchy $flat top {top {in out vss} amp {in out vss enable}} $leaves
} -returnCodes error -result {netlist: port enable of xa (amp) reaches no net of top}

test top-2.5 {an instance short of nodes} -body {
    netlist::top [string map {"Xa out VSUBS in amp" "Xa out VSUBS amp"} $hierarchy] $flat top $schematic $leaves
} -returnCodes error -result {netlist: xa has 2 nodes for the 3 ports of amp}

test top-2.6 {garbled capacitor in the flat extraction} -body {
    netlist::top $hierarchy [string map {0.75f 0.75q} $flat] top $schematic $leaves
} -returnCodes error -result {netlist: c0 value is not a number: "0.75q"}

test top-2.7 {a device in the top cell} -body {
    netlist::top [string map {"C0 in out 0.25f" "R0 in out 100"} $hierarchy] $flat top $schematic $leaves
} -returnCodes error -result {netlist: the top cell holds an element other than an instance or a capacitor: r0 in out 100}

test top-2.8 {a continuation line first} -body {
    netlist::top "+ a b\n$hierarchy" $flat top $schematic $leaves
} -returnCodes error -result {netlist: a continuation line opens the netlist}

test top-2.9 {no .ends} -body {
    netlist::top ".subckt top in out vss\nXa out vss in amp\n" $flat top $schematic $leaves
} -returnCodes error -result {netlist: no .ends after .subckt top}

test top-2.11 {a schematic cell left out of the layout} -body {
    netlist::top $hierarchy $flat top {top {in out vss} amp {in out vss} load {a b}} $leaves
} -returnCodes error -result {netlist: top holds no instance of load}

test top-2.10 {no flat extraction} -body {
    netlist::top $hierarchy $hierarchy top $schematic $leaves
} -returnCodes error -result {netlist: no .subckt top_flat in the flat extraction}

test top-2.12 {a net that the flat extraction does not name} -body {
    netlist::top $hierarchy [string map {mid m1_40_80#} $flat] top $schematic $leaves
} -returnCodes error -result {netlist: net mid of top has no name in the flat extraction}

test top-2.13 {a leaf with no netlist} -body {
    netlist::top $hierarchy $flat top $schematic {}
} -returnCodes error -result {netlist: no leaf netlist of amp}

test top-2.14 {a real resistor in the flat extraction} -body {
    netlist::top $hierarchy [string map {1e15 100} $flat] top $schematic $leaves
} -returnCodes error -result {netlist: the flat extraction holds a resistor: rfloat0 b/net_7 0 100}

# THE MACRO
# The benches simulate the hierarchical netlist, which must hold the capacitance of the macro's
# flat extraction on every RF and bias net, within 1% or 3 fF.
test macro-1.1 {the macro's nets against its flat extraction} -body {
    set build [file join [file dirname $test_directory] build]
    set merged [spice::slurp [file join $build merged codina_lna.spice]]
    set flat_text [spice::slurp [file join $build layout hierarchy codina_lna_flat.spice]]
    set flat_capacitors [netlist::Capacitors [lindex [dict get [netlist::Definitions $flat_text] codina_lna_flat] 1] {} flat]
    set cell_leaves [dict create]
    foreach cell {load cg_pair cs_pair mirror cmfb bias} {
        dict set cell_leaves $cell [spice::slurp [file join $build merged $cell.spice]]
    }
    set misses {}
    foreach net {inp inn outp outn dp dn vbcg vbsink vbshift vbcs vbcas vbtail vcmfb iref} {
        set hierarchy_farads [netlist::net_capacitance $merged codina_lna $cell_leaves $net]
        set flat_farads 0.0
        dict for {pair farads} $flat_capacitors {
            if {$net in $pair} {
                set flat_farads [expr {$flat_farads + $farads}]
            }
        }
        if {$flat_farads <= 0 || abs($hierarchy_farads - $flat_farads) > max(0.01 * $flat_farads, 3e-15)} {
            lappend misses [format "%s %.1f fF against %.1f fF" $net [expr {$hierarchy_farads * 1e15}] [expr {$flat_farads * 1e15}]]
        }
    }
    list $misses [regexp -all -line {^C\S+ \S+ \S+ -} $merged]
} -result {{} 0}

cleanupTests
