source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval breakdown {
    variable groups {
        {cs_channel   {^m\.xlna\.xcs\.xm2[pn]\..*\.id$}}
        {cs_flicker   {^m\.xlna\.xcs\.xm2[pn]\..*\.1overf$}}
        {cg_sinks     {^(m|r)\.xlna\.xcg\.x(ms|rs)[pn]\.}}
        {mirror       {^(m|r)\.xlna\.xmir\.}}
        {cg_residue   {^m\.xlna\.xcg\.xm1[pn]\.}}
        {other        {.}}
    }
    variable titles {
        cs_channel "CS channel"
        cs_flicker "CS flicker"
        cg_sinks "CG sinks"
        mirror "Mirror diode, units and shift"
        cg_residue "CG residue at the diode pole"
        other "Load, M5, bias, switches"
    }
}

# CONTRIBUTIONS

# The noise1 vectors that a "print all" after a one-point .noise wrote to the log, as a dict
# from element to output noise in V/sqrt(Hz), with inoise_spectrum and onoise_spectrum. A MOS
# device gives its thermal (.id) and flicker (.1overf) parts, a resistor its body and heads.
proc breakdown::contributions {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name in {inoise_spectrum onoise_spectrum}} {
            set key $name
        } elseif {[regexp {^onoise\.(m\..*\.(id|1overf|rg|rd|rs|rbps|rbpd|rbpb|rbdb|rbsb|igs|igd|igb))$} $name -> element]} {
            set key $element
        } elseif {[regexp {^onoise_(r\..*\.r(body|head))$} $name -> element]} {
            set key $element
        } else {
            continue
        }
        if {[dict exists $result $key]} {
            error "contributions: $key given twice"
        }
        dict set result $key [measure::Number $value "contributions: $key"]
    }
    foreach key {inoise_spectrum onoise_spectrum} {
        if {![dict exists $result $key]} {
            error "contributions: no $key in the log"
        }
    }
    return $result
}

proc breakdown::group {element} {
    variable groups
    foreach entry $groups {
        lassign $entry name pattern
        if {[regexp $pattern $element]} {
            return $name
        }
    }
}

# F - 1 of each group: its share of the output noise power times the whole F - 1, with the
# source's noise at 290 K in rs.
proc breakdown::factors {contributions rs} {
    variable groups
    set output [dict get $contributions onoise_spectrum]
    set input [dict get $contributions inoise_spectrum]
    if {$output <= 0 || $input <= 0} {
        error "factors: the total noise must be above 0"
    }
    set total [expr {$input ** 2 / (4 * $measure::boltzmann * $measure::noise_temperature * $rs)}]
    set result [dict create]
    foreach entry $groups {
        dict set result [lindex $entry 0] 0.0
    }
    dict for {element value} $contributions {
        if {$element in {inoise_spectrum onoise_spectrum}} {
            continue
        }
        dict set result [group $element] [expr {[dict get $result [group $element]] + $total * ($value / $output) ** 2}]
    }
    dict set result total $total
    return $result
}
