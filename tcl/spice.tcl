namespace eval spice {
    namespace export environment slurp spit simulate value devices top_level
}

# The macro's top level as extracted, with its routes as capacitors, which make extract writes.
proc spice::top_level {root} {
    set path [file join $root build merged codina_lna.spice]
    if {![file exists $path]} {
        error "no $path; make extract writes it from the drawn macro"
    }
    return $path
}

proc spice::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

proc spice::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a deck in its own folder, so that wrdata lands there. Errors never pass as results.
proc spice::simulate {dir name text} {
    set path [file join $dir $name.sp]
    spit $path $text
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    spit [file join $dir $name.log] $log
    if {$failed} {
        error "ngspice failed on $name.sp, see $dir/$name.log"
    }
    set patterns {{^\s*Error} {^\s*Fatal} {simulation\(s\) aborted} {Timestep too small} {Transient op}
        {Warning from checkvalid} {no such vector}}
    foreach pattern $patterns {
        if {[regexp -line -nocase $pattern $log line]} {
            error "$name.sp: $line"
        }
    }
    return $log
}

# The number that ngspice printed as "name = number"; exactly one such line must exist.
proc spice::value {log name} {
    set lines [regexp -all -inline -line "^[string map {. \\.} $name]\\s*=\\s*\\S+\\s*\$" $log]
    if {[llength $lines] != 1} {
        error "value: [llength $lines] lines give $name, not 1"
    }
    set number [string trim [lindex [split [lindex $lines 0] =] 1]]
    if {![string is double -strict $number] || [catch {expr {abs($number) < Inf}} finite] || !$finite} {
        error "value: $name is not a number: $number"
    }
    return $number
}

# Instances of a MOS device inside one subcircuit, found by their drain, gate and source nets
# with drain and source taken either way round. An extracted netlist holds one instance a
# finger, under new names, so probes are built from this list rather than from the schematic.
proc spice::devices {text cell drain gate source} {
    set inside 0
    set found 0
    set names {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $fields 0]
        if {$first eq ".subckt" && [lindex $fields 1] eq [string tolower $cell]} {
            set inside 1
            incr found
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] ne "x" || ![string match *fet_* [lindex $fields 5]]} {
            continue
        }
        lassign [lrange $fields 1 3] d g s
        if {$g eq $gate && (($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain))} {
            lappend names $first
        }
    }
    if {$found != 1} {
        error "devices: $found definitions of $cell, not 1"
    }
    if {![llength $names]} {
        error "devices: no device in $cell between $drain and $source with its gate on $gate"
    }
    return $names
}
