namespace eval netlist {}

# MERGE OF PARALLEL UNITS

# A subcircuit line's instance as {name nodes model parameters}, with the parameters as a dict.
proc netlist::Parse {line} {
    set fields [regexp -all -inline {\S+} $line]
    set nodes {}
    set parameters [dict create]
    foreach field [lrange $fields 1 end] {
        if {[regexp {^([A-Za-z_]+)=(\S+)$} $field -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            error "netlist: a node follows the parameters: $line"
        } else {
            lappend nodes $field
        }
    }
    if {[llength $nodes] < 2} {
        error "netlist: no model on: $line"
    }
    return [list [lindex $fields 0] [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
}

# Magic writes one instance a finger or unit. Instances of one model with the same nodes and the
# same w and l become one instance with m and mult equal to their count, which keeps the kit's
# mismatch scaling and cuts the transistor count of a simulation about tenfold. A MOS finger
# drawn with drain and source the other way round is the same device, its junctions swapped.
# Junction areas and perimeters are the group's mean. Every other line is kept as it is.
proc netlist::merge {text} {
    set out {}
    set groups [dict create]
    set order {}
    set inside 0
    foreach line [split $text \n] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            set inside 1
        }
        if {$first eq ".ends"} {
            foreach key $order {
                lappend out [Join $key [dict get $groups $key]]
            }
            set groups [dict create]
            set order {}
            set inside 0
        }
        if {!$inside || [string index $first 0] ne "x"} {
            lappend out $line
            continue
        }
        lassign [Parse $line] name nodes model parameters
        foreach key [dict keys $parameters] {
            if {$key ni {w l ad as pd ps}} {
                error "netlist: $name has a parameter $key that a merge would lose"
            }
        }
        set mos [string match *fet_* $model]
        if {$mos && [llength $nodes] != 4} {
            error "netlist: $name has [llength $nodes] nodes, not 4"
        }
        if {$mos && [string compare [lindex $nodes 0] [lindex $nodes 2]] > 0} {
            set nodes [list [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0] [lindex $nodes 3]]
            foreach {a b} {ad as pd ps} {
                if {[dict exists $parameters $a] && [dict exists $parameters $b]} {
                    set swap [dict get $parameters $a]
                    dict set parameters $a [dict get $parameters $b]
                    dict set parameters $b $swap
                }
            }
        }
        set size {}
        foreach key {w l} {
            if {[dict exists $parameters $key]} {
                lappend size $key=[dict get $parameters $key]
            }
        }
        set key [list $model $nodes $size]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [list $name {}]
        }
        set members [lindex [dict get $groups $key] 1]
        lappend members $parameters
        dict set groups $key [list [lindex [dict get $groups $key] 0] $members]
    }
    if {$inside} {
        error "netlist: no .ends after the last .subckt"
    }
    return [join $out \n]
}

# A SPICE number with its scale suffix, as Magic writes a dummy's large junctions (1.3k).
proc netlist::Value {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]} {
        error "netlist: $what is not a number: \"$text\""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# ngspice applies m to the kit's fixed-width resistors (res_high_po_1p41 and the like) only
# while some instance of the generic res_high_po is in the same netlist, so a joined group of
# them is written as the generic resistor with its drawn width.
proc netlist::Join {key group} {
    lassign $key model nodes size
    lassign $group name members
    set count [llength $members]
    if {$count > 1 && [regexp {^(sky130_fd_pr__res_high_po)_([0-9]+)p([0-9]+)$} $model -> generic units hundredths]} {
        set model $generic
        set size [linsert $size 0 w=$units.$hundredths]
    }
    set line [list $name {*}$nodes $model {*}$size]
    foreach junction {ad as pd ps} {
        set sum 0.0
        set found 0
        foreach parameters $members {
            if {[dict exists $parameters $junction]} {
                set sum [expr {$sum + [Value [dict get $parameters $junction] "$name $junction"]}]
                incr found
            }
        }
        if {$found && $found != $count} {
            error "netlist: $name: $junction is given on $found of $count units"
        }
        if {$found} {
            lappend line $junction=[format %.6g [expr {$sum / $count}]]
        }
    }
    if {$count > 1} {
        lappend line m=$count mult=$count
    }
    return [join $line " "]
}

# HIERARCHICAL TOP LEVEL

# Subcircuit definitions of a netlist as a dict of name to {ports lines}, with continuation
# lines joined. Names are lower case, as ngspice reads them.
proc netlist::Definitions {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist: a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set definitions [dict create]
    set name ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $fields 0] {
            .subckt {
                if {$name ne ""} {
                    error "netlist: .subckt [lindex $fields 1] inside $name"
                }
                set name [lindex $fields 1]
                if {[dict exists $definitions $name]} {
                    error "netlist: two definitions of $name"
                }
                dict set definitions $name [list [lrange $fields 2 end] {}]
            }
            .ends {
                set name ""
            }
            default {
                if {$name ne "" && [llength $fields] && [string index [lindex $fields 0] 0] ne "*"} {
                    dict set definitions $name [list [lindex [dict get $definitions $name] 0] \
                        [concat [lindex [dict get $definitions $name] 1] [list $fields]]]
                }
            }
        }
    }
    if {$name ne ""} {
        error "netlist: no .ends after .subckt $name"
    }
    return $definitions
}

# Nodes of an instance line as a dict of the cell's port to the net it reaches, the substrate
# (VSUBS) named vss because every block taps it to vss
proc netlist::Nodes {definitions fields} {
    set name [lindex $fields 0]
    set cell [lindex $fields end]
    if {![dict exists $definitions $cell]} {
        error "netlist: $name is an instance of $cell, which has no .subckt"
    }
    set ports [lindex [dict get $definitions $cell] 0]
    set nodes [lrange $fields 1 end-1]
    if {[llength $ports] != [llength $nodes]} {
        error "netlist: $name has [llength $nodes] nodes for the [llength $ports] ports of $cell"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port [expr {$node eq "vsubs" ? "vss" : $node}]
    }
    return $map
}

# Adds value to the number under key in the dict held by the caller's variable
proc netlist::Add {variable key value} {
    upvar 1 $variable numbers
    if {![dict exists $numbers $key]} {
        dict set numbers $key 0.0
    }
    dict set numbers $key [expr {[dict get $numbers $key] + $value}]
}

# Capacitors of a cell's lines as a dict of sorted node pairs to farads, each node passed
# through map (a dict, nodes not in it kept), the substrate taken as vss. Instances are skipped,
# and any other element but a tie of a floating net is an error.
proc netlist::Capacitors {lines map where} {
    set capacitors [dict create]
    foreach fields $lines {
        set name [lindex $fields 0]
        switch -- [string index $name 0] {
            x {}
            r {
                # signoff ties each floating net of a flat extraction to ground through 1e15 ohm
                if {[Value [lindex $fields 3] "$name value"] < 1e12} {
                    error "netlist: $where holds a resistor: [join $fields]"
                }
            }
            c {
                lassign $fields - a b value
                set farads [Value $value "$name value"]
                set pair {}
                foreach node [list $a $b] {
                    if {$node eq "vsubs"} {
                        set node vss
                    }
                    if {[dict exists $map $node]} {
                        set node [dict get $map $node]
                    }
                    lappend pair $node
                }
                if {[lindex $pair 0] eq [lindex $pair 1]} {
                    continue
                }
                Add capacitors [lsort $pair] $farads
            }
            default {
                error "netlist: $where holds an element other than an instance or a capacitor: [join $fields]"
            }
        }
    }
    return $capacitors
}

# The macro's top level: the instances as Magic's hierarchical extraction connects them, in the
# schematic's port order, and the routes as capacitors. Magic's hierarchical top cell loses part
# of the routes' substrate capacitance, so the routes are taken from the flat extraction of the
# whole macro less every capacitor of the leaf netlists that the benches simulate, mapped onto
# the top cell's nets. A route's capacitance to a net inside a block has no node in the top
# cell and goes to vss; a residue below zero is left out and summed in the last comment.
proc netlist::top {text flat top schematic leaves} {
    set top [string tolower $top]
    set definitions [Definitions $text]
    if {![dict exists $definitions $top]} {
        error "netlist: no .subckt $top"
    }
    lassign [dict get $definitions $top] ports lines
    set wanted [string tolower [dict get $schematic $top]]
    if {[lsort $ports] ne [lsort $wanted]} {
        error "netlist: $top has ports \"$ports\" in the layout and \"$wanted\" in the schematic"
    }
    set flat_definitions [Definitions $flat]
    if {![dict exists $flat_definitions ${top}_flat]} {
        error "netlist: no .subckt ${top}_flat in the flat extraction"
    }
    set flat_lines [lindex [dict get $flat_definitions ${top}_flat] 1]

    # instances
    set out [list "* $top, instances from Magic's hierarchical extraction, routes as capacitors" [join [concat .subckt $top $wanted] " "]]
    set uses [dict create]
    foreach fields $lines {
        set name [lindex $fields 0]
        if {[string index $name 0] ni {x c}} {
            error "netlist: the top cell holds an element other than an instance or a capacitor: [join $fields]"
        }
        if {[string index $name 0] ne "x"} {
            continue
        }
        set cell [lindex $fields end]
        if {![dict exists $schematic $cell]} {
            error "netlist: $name is an instance of $cell, which is no schematic cell"
        }
        set nodes [Nodes $definitions $fields]
        dict set uses $name [list $cell $nodes]
        set line [list $name]
        foreach port [string tolower [dict get $schematic $cell]] {
            if {![dict exists $nodes $port] || [string first / [dict get $nodes $port]] >= 0} {
                error "netlist: port $port of $name ($cell) reaches no net of $top"
            }
            lappend line [dict get $nodes $port]
        }
        lappend out [join [concat $line $cell] " "]
    }
    if {![dict size $uses]} {
        error "netlist: $top holds no instance"
    }
    set instanced [lmap {name use} $uses {lindex $use 0}]
    foreach cell [lsort [dict keys $schematic]] {
        if {$cell ne $top && $cell ni $instanced} {
            error "netlist: $top holds no instance of $cell"
        }
    }

    # nets of the top cell, each of which the flat extraction must name
    set nets [dict create vss {}]
    foreach port $wanted {
        dict set nets $port {}
    }
    dict for {name use} $uses {
        lassign $use cell map
        foreach port [string tolower [dict get $schematic $cell]] {
            dict set nets [dict get $map $port] {}
        }
    }
    set flat_nodes [dict create]
    foreach fields $flat_lines {
        foreach node [lrange $fields 1 end] {
            dict set flat_nodes $node {}
        }
    }
    foreach net [dict keys $nets] {
        if {![dict exists $flat_nodes $net]} {
            error "netlist: net $net of $top has no name in the flat extraction"
        }
    }

    # flat less leaves
    set routes [dict create]
    set inner [dict create]
    set parts [list [list [Capacitors $flat_lines {} "the flat extraction"] 1.0]]
    dict for {name use} $uses {
        lassign $use cell map
        if {![dict exists $leaves $cell]} {
            error "netlist: no leaf netlist of $cell"
        }
        set leaf [Definitions [dict get $leaves $cell]]
        if {![dict exists $leaf $cell]} {
            error "netlist: the leaf netlist of $cell has no .subckt $cell"
        }
        lassign [dict get $leaf $cell] leaf_ports leaf_lines
        set leaf_map [dict create]
        foreach port $leaf_ports {
            if {![dict exists $map $port]} {
                error "netlist: port $port of the leaf $cell is no port of $name"
            }
            dict set leaf_map $port [dict get $map $port]
        }
        # a leaf's inner node keeps a name of its own instance, so it never meets a top net
        foreach fields $leaf_lines {
            if {[string index [lindex $fields 0] 0] ne "c"} {
                continue
            }
            foreach node [lrange $fields 1 2] {
                if {![dict exists $leaf_map $node] && $node ne "vsubs"} {
                    dict set leaf_map $node $name/$node
                }
            }
        }
        lappend parts [list [Capacitors $leaf_lines $leaf_map "the leaf $cell"] -1.0]
    }
    foreach part $parts {
        lassign $part capacitors sign
        dict for {pair farads} $capacitors {
            lassign $pair a b
            set farads [expr {$sign * $farads}]
            if {[dict exists $nets $a] && [dict exists $nets $b]} {
                Add routes $pair $farads
            } elseif {[dict exists $nets $a] || [dict exists $nets $b]} {
                set net [expr {[dict exists $nets $a] ? $a : $b}]
                Add inner $net $farads
            }
        }
    }
    dict for {net farads} $inner {
        if {$net ne "vss"} {
            set pair [lsort [list $net vss]]
            Add routes $pair $farads
        }
    }
    set dropped 0
    set dropped_farads 0.0
    set index 0
    foreach pair [lsort [dict keys $routes]] {
        set farads [dict get $routes $pair]
        if {abs($farads) < 1e-19} {
            continue
        }
        if {$farads < 0} {
            incr dropped
            set dropped_farads [expr {$dropped_farads + $farads}]
            continue
        }
        lappend out "Croute$index $pair [format %.6g $farads]"
        incr index
    }
    lappend out "* left out: $dropped negative residues, [format %.4g [expr {$dropped_farads * 1e15}]] fF in all" ".ends $top"
    return "[join $out \n]\n"
}

# Capacitance of a net of the macro's top level, its routes and every leaf's capacitors that
# reach it through an instance, in farads
proc netlist::net_capacitance {text top leaves net} {
    set definitions [Definitions $text]
    if {![dict exists $definitions $top]} {
        error "netlist: no .subckt $top"
    }
    lassign [dict get $definitions $top] ports lines
    set total 0.0
    foreach fields $lines {
        set cell [lindex $fields end]
        if {[string index [lindex $fields 0] 0] eq "x"} {
            if {![dict exists $leaves $cell]} {
                error "netlist: no leaf netlist of $cell"
            }
            lassign [dict get [Definitions [dict get $leaves $cell]] $cell] leaf_ports leaf_lines
            set map [dict create]
            foreach port $leaf_ports node [lrange $fields 1 end-1] {
                dict set map $port $node
            }
            set capacitors [Capacitors $leaf_lines $map "the leaf $cell"]
        } else {
            set capacitors [Capacitors [list $fields] {} "the top cell"]
        }
        dict for {pair farads} $capacitors {
            if {$net in $pair} {
                set total [expr {$total + $farads}]
            }
        }
    }
    return $total
}

# Port lists of every .subckt in the given SPICE files, as a dict.
proc netlist::schematic_ports {paths} {
    set ports [dict create]
    foreach path $paths {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        dict for {name definition} [Definitions $text] {
            dict set ports $name [lindex $definition 0]
        }
    }
    return $ports
}

# Run as a script: tclsh netlist.tcl INPUT OUTPUT merges a leaf's units, and
# tclsh netlist.tcl HIERARCHY OUTPUT TOP FLAT LEAVES SCHEMATIC... writes the macro's top level,
# with LEAVES a list of CELL=PATH of the netlists that the benches simulate.
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    lassign $argv input output top flat leaf_list
    set channel [open $input r]
    set text [read $channel]
    close $channel
    if {$top eq ""} {
        set result [netlist::merge $text]
    } else {
        set channel [open $flat r]
        set flat_text [read $channel]
        close $channel
        set leaves [dict create]
        foreach entry [split $leaf_list ,] {
            lassign [split $entry =] cell path
            set channel [open $path r]
            dict set leaves [string tolower $cell] [read $channel]
            close $channel
        }
        set result [netlist::top $text $flat_text $top [netlist::schematic_ports [lrange $argv 5 end]] $leaves]
    }
    set channel [open $output w]
    puts -nonewline $channel $result
    close $channel
}
