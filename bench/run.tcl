set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl spice.tcl]
namespace import spice::*

# A deck holds the corner's header, the cells, the top level, the fixture and the bench.
proc deck {title header body} {
    global root
    set lines [list "* $title" $header ".include \"$::env(SIGNOFF_NETLIST)\""]
    lappend lines ".include \"[top_level $root]\""
    lappend lines ".include \"[file join $root bench fixture.sp]\""
    return "[join $lines \n]\n$body\n.end\n"
}

# HEADER AT THE TESTER CONDITIONS
set bench [lindex $argv 0]
if {$bench eq "" || ![file exists [file join $root bench $bench.sp]]} {
    error "run.tcl: no bench deck bench/$bench.sp"
}
set header [slurp [environment SIGNOFF_HEADER]]
set corner_temp [environment SIGNOFF_TEMP]
set corner_vdd [environment SIGNOFF_VDD]
set tester_header $header
if {[regsub -line {^\.temp\s+\S+$} $tester_header {.temp 27} tester_header] != 1
        || [regsub -line {^\.param vdd=\S+$} $tester_header {.param vdd=1.8} tester_header] != 1} {
    error "run.tcl: the header has no single .temp and .param vdd line"
}

# TESTER RUN
set log [simulate [environment SIGNOFF_DIR] tester [deck "Codina tester fixture" $tester_header [slurp [file join $root bench tester.sp]]]]
set table {}
foreach {line code gt_re gt_im gc_re gc_im} [regexp -all -line -inline {^tester_row (\S+) (\S+) (\S+) (\S+) (\S+)$} $log] {
    lappend table [list $code $gt_re $gt_im $gc_re $gc_im]
}
set rin [value $log rin]
set code [trim::pick $table $rin 100.0]
set tester_check [value $log sample_check]

# MEASUREMENT RUN
# The sample check is taken at 27 C and 1.8 V, before the corner's own conditions are set.
# A reset restores the header's .temp, so option temp always follows it.
set setup [list ".param code=$code test=0 mode=0" ".control" "alterparam vdd=1.8" "reset" "option temp=27" "op"]
lappend setup "let sample_check = v(xlna.xcg.sp)" "print sample_check"
lappend setup "alterparam vdd=$corner_vdd" "reset" "option temp=$corner_temp" ".endc"
set body "[join $setup \n]\n[slurp [file join $root bench $bench.sp]]"

# DEVICE PROBES
# Benches name the CG device and its sink by placeholders, since an extracted cg_pair holds
# one instance a finger under names of its own.
set cells [slurp [environment SIGNOFF_NETLIST]]
set probe {m.xlna.xcg.%s.msky130_fd_pr__nfet_01v8}
set noise_lines {"let cg_noise_squared = 0"}
foreach {drain source} {dp inp dn inn} {
    foreach name [devices $cells cg_pair $drain vbcg $source] {
        lappend noise_lines "let finger = \"onoise.[format $probe $name]\"" "let cg_noise_squared = cg_noise_squared + finger^2"
    }
}
set body [string map [list \
    CG_DEVICE [format $probe [lindex [devices $cells cg_pair dp vbcg inp] 0]] \
    SINK_DEVICE [format $probe [lindex [devices $cells cg_pair inp vbsink sp] 0]] \
    CG_NOISE_LINES [join $noise_lines \n]] $body]
set log [simulate [environment SIGNOFF_DIR] $bench [deck "Codina $bench at code $code" $header $body]]
set check [value $log sample_check]
if {abs($check - $tester_check) > 1e-9 * abs($tester_check)} {
    error "run.tcl: the two runs drew different samples ($tester_check and $check)"
}

puts "trim_code = $code"
puts "tester_rin = $rin"
foreach line [regexp -all -line -inline {^figure \S+ = \S+$} $log] {
    puts [string range $line 7 end]
}

# WAVEFORM FIGURES
# bench/NAME.tcl, where it exists, reads what the run wrote in $dir and prints its own figures
set dir [environment SIGNOFF_DIR]
set post [file join $root bench $bench.tcl]
if {[file exists $post]} {
    source $post
}
