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

proc netlist::Join {key group} {
    lassign $key model nodes size
    lassign $group name members
    set count [llength $members]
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

# Run as a script: tclsh netlist.tcl INPUT OUTPUT
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    lassign $argv input output
    set channel [open $input r]
    set text [read $channel]
    close $channel
    set channel [open $output w]
    puts -nonewline $channel [netlist::merge $text]
    close $channel
}
