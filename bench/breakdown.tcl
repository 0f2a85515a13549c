source [file join $root tcl breakdown.tcl]

# GROUPS AT EACH FREQUENCY
set rows {}
foreach freq {100 862} {
    set factors [breakdown::factors [breakdown::contributions [spice::slurp [file join $dir breakdown_${freq}mhz.txt]]] 100.0]
    dict for {name value} $factors {
        puts "f1_${name}_${freq}mhz = [format %.3f $value]"
    }
    dict set rows $freq $factors
}

# TABLE
set lines [list "| Source | F - 1, 100 MHz | F - 1, 862 MHz |" "|---|---|---|"]
dict for {name title} $breakdown::titles {
    lappend lines "| $title | [format %.2f [dict get $rows 100 $name]] | [format %.2f [dict get $rows 862 $name]] |"
}
foreach freq {100 862} {
    set total [dict get $rows $freq total]
    lappend totals "[format %.2f $total] ([format %.2f [expr {10 * log10(1 + $total)}]] dB)"
}
lappend lines "| Total (NF) | [join $totals { | }] |"
spice::spit [file join $dir breakdown.md] "[join $lines \n]\n"
