namespace eval lef {}

# Pins of every macro in a LEF as OpenROAD reads them, a dict of pin to {use direction}.
# The kit's technology LEF comes first, since a macro LEF names its layers.
proc lef::pins {technology path} {
    foreach file [list $technology $path] {
        if {![file readable $file]} {
            error "lef::pins: no $file"
        }
    }
    set script [file join [file dirname [file normalize $path]] lef_pins.[pid].tcl]
    set channel [open $script w]
    puts $channel [string map [list @TECH@ [list $technology] @LEF@ [list $path]] {
        if {[catch {read_lef @TECH@; read_lef @LEF@} message]} {
            puts "lef_error $message"
            exit 1
        }
        foreach library [[ord::get_db] getLibs] {
            foreach master [$library getMasters] {
                foreach term [$master getMTerms] {
                    puts "lef_pin [$term getName] [$term getSigType] [$term getIoType]"
                }
            }
        }
    }]
    close $channel
    set failed [catch {exec openroad -no_init -no_splash -exit $script 2>@1} log]
    file delete $script
    if {$failed || [regexp -line {^lef_error (.*)$} $log - message] || [regexp -line {^\[ERROR} $log]} {
        error "lef::pins: OpenROAD could not read $path: [string range $log 0 400]"
    }
    set pins {}
    foreach {- name use direction} [regexp -all -line -inline {^lef_pin (\S+) (\S+) (\S+)$} $log] {
        if {[dict exists $pins $name]} {
            error "lef::pins: pin $name appears twice in $path"
        }
        dict set pins $name [list $use $direction]
    }
    if {![dict size $pins]} {
        error "lef::pins: no pin in $path"
    }
    return $pins
}

# Differences between the pins read and the pins expected, one line each; empty when they agree
proc lef::compare {pins expected} {
    set differences {}
    dict for {name kind} $expected {
        if {![dict exists $pins $name]} {
            lappend differences "$name missing"
        } elseif {[dict get $pins $name] ne $kind} {
            lappend differences "$name is [dict get $pins $name], not $kind"
        }
    }
    foreach name [dict keys $pins] {
        if {![dict exists $expected $name]} {
            lappend differences "$name not expected"
        }
    }
    return $differences
}
