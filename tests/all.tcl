package require tcltest 2.5

set test_directory [file dirname [file normalize [info script]]]
tcltest::configure -testdir $test_directory -file *.test

# Keep runner state in its own namespace: test files share the global one.
namespace eval suite {
    variable known_misses {}
    variable outcomes {}
    variable source_errors 0
}

# KNOWN MISSES
set miss_path [file join $test_directory known_misses]
if {[file exists $miss_path]} {
    set channel [open $miss_path r]
    foreach line [split [read $channel] \n] {
        set name [lindex [regexp -inline {\S+} $line] 0]
        if {$name ne "" && [string index $name 0] ne "#"} {
            lappend suite::known_misses $name
        }
    }
    close $channel
}

# OUTCOME RECORDING

# Wrap tcltest::test before any test file imports it, so that every top-level test
# leaves its name and outcome here; tcltest itself keeps only counts.
rename ::tcltest::test ::tcltest::RecordedTest
proc ::tcltest::test {name args} {
    variable testLevel
    variable numTests
    if {$testLevel > 0} {
        return [uplevel 1 [list ::tcltest::RecordedTest $name {*}$args]]
    }
    array set before [array get numTests]
    catch {uplevel 1 [list ::tcltest::RecordedTest $name {*}$args]} result options
    foreach outcome {Passed Failed Skipped} {
        if {$numTests($outcome) > $before($outcome)} {
            lappend ::suite::outcomes [list $name $outcome]
        }
    }
    return -options $options $result
}

# TEST FILES
set test_files [lsort [tcltest::getMatchingFiles]]
foreach path $test_files {
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "error sourcing [file tail $path]: $message"
        incr suite::source_errors
    }
}

# SUMMARY
set passed 0
set failed 0
foreach entry $suite::outcomes {
    lassign $entry name outcome
    if {$name in $suite::known_misses} {
        puts "known miss: $name"
    } elseif {$outcome eq "Passed"} {
        incr passed
    } else {
        if {$outcome eq "Skipped"} {
            puts "skipped, counted as failed: $name"
        }
        incr failed
    }
}
if {![llength $suite::outcomes]} {
    puts "no tests found in [tcltest::testsDirectory]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $suite::source_errors > 0 || ![llength $suite::outcomes]}]
