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

# Capacitors of a top cell as a dict of "a b" (in sorted order) to farads. A node named USE/NET
# is looked up among the ports of USE in uses, a dict of each instance's port map, and becomes
# the net that the port reaches; one that is no port stays as it is.
proc netlist::Capacitors {lines uses} {
    set capacitors [dict create]
    foreach fields $lines {
        set name [lindex $fields 0]
        switch -- [string index $name 0] {
            x {}
            c {
                lassign $fields - a b value
                set farads [Value $value "$name value"]
                set pair {}
                foreach node [list $a $b] {
                    if {$node eq "vsubs"} {
                        set node vss
                    } elseif {[regexp {^([^/]+)/(.+)$} $node -> use inner]
                            && [dict exists $uses x$use] && [dict exists $uses x$use $inner]} {
                        set node [dict get $uses x$use $inner]
                    }
                    lappend pair $node
                }
                if {[lindex $pair 0] eq [lindex $pair 1]} {
                    continue
                }
                set key [lsort $pair]
                if {![dict exists $capacitors $key]} {
                    dict set capacitors $key 0.0
                }
                dict set capacitors $key [expr {[dict get $capacitors $key] + $farads}]
            }
            default {
                error "netlist: the top cell holds an element other than an instance or a capacitor: [join $fields]"
            }
        }
    }
    return $capacitors
}

# Magic's hierarchical netlist of the macro turned into the top level that the benches include:
# the top cell's ports and each instance's nodes in the schematic's order, and the capacitors
# that the routes add. Magic's top cell also holds corrections to the substrate capacitance of
# its instances' own netlists, which it writes even with no route drawn. The leaves here come
# from their own flat extractions, which need no such correction, so the capacitors of the bare
# placement (its cell TOP_bare holds the same instances at the same places, with no route) are
# taken off. A net inside an instance (USE/NET) has no node to reach in a leaf extracted on its
# own, so capacitors to such nets are left out and their sum is given in a comment line.
# schematic is a dict of each cell's name to its port list, the top cell's included.
proc netlist::top {text bare top schematic} {
    set top [string tolower $top]
    set definitions [Definitions $text]
    set bare_definitions [Definitions $bare]
    if {![dict exists $definitions $top]} {
        error "netlist: no .subckt $top"
    }
    lassign [dict get $definitions $top] ports lines
    set wanted [string tolower [dict get $schematic $top]]
    if {[lsort $ports] ne [lsort $wanted]} {
        error "netlist: $top has ports \"$ports\" in the layout and \"$wanted\" in the schematic"
    }
    if {![dict exists $bare_definitions ${top}_bare]} {
        error "netlist: no .subckt ${top}_bare in the bare placement"
    }
    set bare_lines [lindex [dict get $bare_definitions ${top}_bare] 1]

    # instances
    set out [list "* $top, extracted by Magic as a hierarchy, routes as capacitors" [join [concat .subckt $top $wanted] " "]]
    set uses [dict create]
    foreach fields $lines {
        set name [lindex $fields 0]
        if {[string index $name 0] ne "x"} {
            continue
        }
        set cell [lindex $fields end]
        if {![dict exists $schematic $cell]} {
            error "netlist: $name is an instance of $cell, which is no schematic cell"
        }
        set nodes [Nodes $definitions $fields]
        dict set uses $name $nodes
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
    set instanced [lmap fields $lines {expr {[string index [lindex $fields 0] 0] eq "x" ? [lindex $fields end] : [continue]}}]
    foreach cell [lsort [dict keys $schematic]] {
        if {$cell ne $top && $cell ni $instanced} {
            error "netlist: $top holds no instance of $cell"
        }
    }

    # routes: the top cell's capacitors less the bare placement's
    set capacitors [Capacitors $lines $uses]
    dict for {pair farads} [Capacitors $bare_lines $uses] {
        if {![dict exists $capacitors $pair]} {
            dict set capacitors $pair 0.0
        }
        dict set capacitors $pair [expr {[dict get $capacitors $pair] - $farads}]
    }
    set dropped 0
    set dropped_farads 0.0
    set index 0
    foreach pair [lsort [dict keys $capacitors]] {
        set farads [dict get $capacitors $pair]
        if {abs($farads) < 1e-21} {
            continue
        }
        if {[string first / $pair] >= 0} {
            incr dropped
            set dropped_farads [expr {$dropped_farads + $farads}]
            continue
        }
        lappend out "Croute$index $pair [format %.6g $farads]"
        incr index
    }
    lappend out "* left out: $dropped capacitors to nets inside instances, [format %.4g [expr {$dropped_farads * 1e15}]] fF in all" ".ends $top"
    return "[join $out \n]\n"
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
# tclsh netlist.tcl INPUT OUTPUT TOP BARE SCHEMATIC... writes the top level of a hierarchy.
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    lassign $argv input output top bare
    set channel [open $input r]
    set text [read $channel]
    close $channel
    if {$top eq ""} {
        set result [netlist::merge $text]
    } else {
        set channel [open $bare r]
        set bare_text [read $channel]
        close $channel
        set result [netlist::top $text $bare_text $top [netlist::schematic_ports [lrange $argv 4 end]]]
    }
    set channel [open $output w]
    puts -nonewline $channel $result
    close $channel
}
