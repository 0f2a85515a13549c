namespace eval spice {
    namespace export environment slurp spit simulate value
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
