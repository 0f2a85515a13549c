set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spice.tcl]
namespace import spice::*

# Long records of Codina from the Verilog-A model, written to doc/records.md by make records.
# The model is fitted by the model bench at each corner, and the fits and every ngspice run
# of the model are kept under build/records/model.
set work [file join $root build records model]
file delete -force $work
file mkdir [file join $work fits] [file join $work runs]
set osdi [file join $root build model codina.osdi]
if {![file exists $osdi]} {
    error "records.tcl: no $osdi; make model compiles it"
}
set corners {tt ss_cold ss_hot ff_cold ff_hot tt_cold tt_hot}
set temperatures {tt_cold -40 tt 27 tt_hot 85}
set samples 20
set code 8

# FITS
# signoff empties its run folder at every call, so each fit is copied out before the next.
proc fit {corner samples} {
    global root work
    set command [list signoff sim signoff/extra/crossings.toml model --corner $corner --samples $samples]
    set here [pwd]
    cd $root
    set failed [catch {exec {*}$command 2>@1} output]
    cd $here
    spit [file join $work fits $corner.log] $output
    if {$failed} {
        error "records.tcl: [join $command] failed, see [file join $work fits $corner.log]"
    }
    set runs [file join $root build signoff crossings.sim.model spec model]
    set names [list $corner]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend names ${corner}_sample_$sample
    }
    set result {}
    foreach name $names {
        set folder [file join $runs $name]
        set log [slurp [file join $folder command.log]]
        file copy -force [file join $folder codina_parameters.spice] [file join $work fits $name.spice]
        if {$name eq $corner} {
            file copy -force [file join $folder header.spice] [file join $work fits $name.header.spice]
            file copy -force [file join $folder cells.spice] [file join $work fits $name.cells.spice]
        }
        lappend result $name [list [value $log gain_error_db] [value $log gain_error_code] \
            [value $log temperature_c] [value $log supply_v]]
    }
    return [list [join $command] $result]
}

# MODEL RUNS

proc model_deck {name title body} {
    global root work osdi fitted
    lassign [dict get $fitted $name] - - temperature supply
    set lines [list "* $title" ".temp $temperature" ".param vdd=$supply code=0 test=0 mode=0" \
        ".include \"[file join $root model codina.spice]\"" ".include \"[file join $work fits $name.spice]\"" \
        ".include \"[file join $root bench fixture.sp]\"" ".control" "pre_osdi $osdi" $body ".endc" ".end"]
    return "[join $lines \n]\n"
}

proc run {name tag title body} {
    global work
    return [simulate [file join $work runs] ${name}_$tag [model_deck $name $title $body]]
}

# The control lines for all 16 codes, with @ in each line standing for the code.
proc every_code {lines} {
    set body {}
    for {set step 0} {$step < 16} {incr step} {
        lappend body "alterparam code=$step" "reset" {*}[lmap line $lines {string map [list @ $step] $line}]
    }
    return [join $body \n]
}

# Gain at 500 MHz and its least over the band, every code.
proc gain_against_code {name} {
    set log [run $name gain "Codina model gain against code" [every_code {
        {ac lin 100 48meg 862meg} {let gain = db(v(outp,outn)/v(inp,inn))} {let least = vecmin(gain)}
        {meas ac gain_500_@ find gain at=500e6} {echo least_@ = $&least}
    }]]
    set rows {}
    for {set step 0} {$step < 16} {incr step} {
        lappend rows [list [value $log gain_500_$step] [value $log least_$step]]
    }
    return $rows
}

# Noise figure at 100, 500 and 862 MHz and its greatest over 100 to 862 MHz, every code.
proc nf_against_code {name} {
    global work
    set log [run $name nf "Codina model noise against code" [every_code [list \
        {noise v(outp,outn) vsig lin 39 100meg 862meg} {setplot previous} "wrdata nf_${name}_@.txt inoise_spectrum" \
        {noise v(outp,outn) vsig lin 1 500meg 500meg} {echo vn_500_@ = $&inoise_spectrum}]]]
    set rows {}
    for {set step 0} {$step < 16} {incr step} {
        lassign [measure::read_columns [file join $work runs nf_${name}_$step.txt]] frequencies densities
        if {[llength $frequencies] != 39} {
            error "records.tcl: nf_${name}_$step.txt holds [llength $frequencies] points, not 39"
        }
        set figures [lmap density $densities {measure::nf_added_db $density 100.0}]
        lappend rows [list [lindex $figures 0] [measure::nf_added_db [value $log vn_500_$step] 100.0] [lindex $figures end] \
            [measure::band_extreme max $frequencies $figures 100e6 862e6]]
    }
    return $rows
}

# Two tones at -30 dBm each from the 100 ohm source, as the iip2 and iip3 benches drive them, and
# the products of the given order at the output. The window holds whole periods of every tone and
# product, since all are multiples of 10 MHz.
proc two_tone {name tag low high order} {
    global work code
    set peak [expr {sqrt(8 * 100 * 1e-3 * 10 ** (-30 / 10.0))}]
    set carrier [expr {($low + $high) / 2}]
    set offset [expr {($high - $low) / 2}]
    set file tones_${name}_$tag.txt
    set body [list "alterparam code=$code" "reset" "alter @vsig\[am\] = \[ 0 0 [expr {2 * $peak}] $offset $carrier 0 \]" \
        "option reltol=1e-5 vntol=1e-9" "save v(outp) v(outn)" "tran 20p 1.1u 0 20p" "set wr_singlescale" \
        "wrdata $file v(outp,outn)"]
    run $name $tag "Codina model, tones at $low and $high Hz" [join $body \n]
    lassign [measure::read_columns [file join $work runs $file]] times output
    set start 1e-6
    set stop 1.1e-6
    set a [measure::tone $times $output $low $start $stop]
    set b [measure::tone $times $output $high $start $stop]
    if {$order == 2} {
        set product [measure::tone $times $output [expr {$low + $high}] $start $stop]
        return [measure::intercept_dbm -30 [expr {sqrt($a * $b)}] $product 2]
    }
    set lower [measure::tone $times $output [expr {2 * $low - $high}] $start $stop]
    set upper [measure::tone $times $output [expr {2 * $high - $low}] $start $stop]
    return [measure::worst_intercept [list \
        [measure::intercept_dbm -30 [expr {($a ** 2 * $b) ** (1.0 / 3)}] $lower 3] \
        [measure::intercept_dbm -30 [expr {($a * $b ** 2) ** (1.0 / 3)}] $upper 3]]]
}

# MARKS

proc mark {value limit sense} {
    set text [format %.2f $value]
    if {($sense eq "min" && $value < $limit) || ($sense eq "max" && $value > $limit)} {
        return "**$text miss**"
    }
    return $text
}

# FITTING
set fitted [dict create]
set commands [dict create]
foreach corner $corners {
    lassign [fit $corner 0] command result
    dict set commands $corner $command
    set fitted [dict merge $fitted $result]
}
lassign [fit tt $samples] sample_command result
set fitted [dict merge $fitted $result]
set sample_names [lrange [dict keys $result] 1 end]

# TRANSISTOR CHECK
# the transistor LNA's gain and noise at tt and code 8, on the same netlist as the tt fit
set check_lines {}
foreach frequency {100 500 862} {
    lappend check_lines "ac lin 1 ${frequency}meg ${frequency}meg" "let gain = db(v(outp,outn)/v(inp,inn))" \
        "echo gain_$frequency = \$&gain" "noise v(outp,outn) vsig lin 1 ${frequency}meg ${frequency}meg" \
        "echo vn_$frequency = \$&inoise_spectrum"
}
set header [slurp [file join $work fits tt.header.spice]]
set check_deck [join [list "* Codina LNA gain and noise at code $code" $header \
    ".include \"[file join $work fits tt.cells.spice]\"" ".param code=$code test=0 mode=0" \
    ".include \"[spice::top_level $root]\"" ".include \"[file join $root bench fixture.sp]\"" \
    ".control" {*}$check_lines ".endc" ".end"] \n]
set check [simulate [file join $work runs] transistor_check $check_deck]
set model_check [run tt check "Codina model gain and noise at code $code" [join [list "alterparam code=$code" "reset" {*}$check_lines] \n]]

# RECORDS
set lines [list "<!-- Generated by make records (doc/records.tcl) from the Verilog-A model; do not edit. -->" \
    "" "# Codina long records" "" \
    "Every figure below comes from the Verilog-A model (model/codina.va, compiled by make model, in ngspice through OSDI), fitted at each corner by the model bench, except the transistor column of the check. The model bench fits its parameters to the six blocks extracted from their drawn layouts, with the routes of the drawn macro. A figure that misses the specification's limit is printed in bold with the word miss. The runs and fits are kept under build/records/model." \
    "" "## Fits" "" \
    "| Corner | Fit | Model against transistors, gain at 500 MHz, worst of 16 codes |" "|---|---|---|"]
foreach corner $corners {
    lassign [dict get $fitted $corner] error where
    lappend lines "| $corner | `[dict get $commands $corner]` | [format %.3f $error] dB at code $where |"
}
set sample_errors [lmap name $sample_names {lindex [dict get $fitted $name] 0}]
lappend lines "" "The mismatch fits come from `$sample_command`. At a mismatch sample each block deck of the model bench draws its own sample, so the fitted model and the transistor LNA of that run are two different instances, and their gain at 500 MHz differs by [format %.3f [tcl::mathfunc::min {*}$sample_errors]] to [format %.3f [tcl::mathfunc::max {*}$sample_errors]] dB over the $samples samples. The model row holds at the corners alone."

# gain
lappend lines "" "## Gain against code" "" \
    "Differential gain from the input pins to the 200 ohm and 1 pF load, in dB, at 500 MHz and the least over 48 to 862 MHz (limit at least 12 dB)." "" \
    "| Code | [join [lmap corner $corners {set corner}] { | }] |" "|---|[string repeat ---| [llength $corners]]"
set gains [dict create]
foreach corner $corners {
    dict set gains $corner [gain_against_code $corner]
}
for {set step 0} {$step < 16} {incr step} {
    set cells {}
    foreach corner $corners {
        lassign [lindex [dict get $gains $corner] $step] at500 least
        lappend cells "[format %.2f $at500] / [mark $least 12 min]"
    }
    lappend lines "| $step | [join $cells { | }] |"
}

# noise
lappend lines "" "## Noise figure against code and temperature" "" \
    "SSB noise figure with the source at 290 K, tt process at 1.8 V, fitted at -40, 27 and 85 C. Each cell gives 100 MHz / 500 MHz / 862 MHz and the greatest over 100 to 862 MHz (limit at most 4.5 dB)." ""
set header_cells {}
foreach {corner temperature} $temperatures {
    lappend header_cells "$temperature C ($corner)"
}
lappend lines "| Code | [join $header_cells { | }] |" "|---|---|---|---|"
set noise [dict create]
foreach {corner temperature} $temperatures {
    dict set noise $corner [nf_against_code $corner]
}
for {set step 0} {$step < 16} {incr step} {
    set cells {}
    foreach {corner temperature} $temperatures {
        lassign [lindex [dict get $noise $corner] $step] at100 at500 at862 top
        lappend cells "[format %.2f $at100] / [format %.2f $at500] / [format %.2f $at862], [mark $top 4.5 max]"
    }
    lappend lines "| $step | [join $cells { | }] |"
}

# linearity
set pairs3 {{100e6 140e6} {200e6 240e6} {300e6 340e6} {400e6 440e6} {500e6 540e6} {600e6 640e6} {700e6 740e6} {800e6 840e6}}
lappend lines "" "## IIP3 across the band" "" \
    "Two tones at -30 dBm each from the 100 ohm source at code $code, worse of the two third-order products, in dBm (limit at least -12 dBm)." "" \
    "| Tones, MHz | [join [lrange $corners 0 4] { | }] |" "|---|---|---|---|---|---|"
foreach pair $pairs3 {
    lassign $pair low high
    set cells {}
    foreach corner [lrange $corners 0 4] {
        lappend cells [mark [two_tone $corner iip3_[expr {int($low / 1e6)}] $low $high 3] -12 min]
    }
    lappend lines "| [expr {int($low / 1e6)}] and [expr {int($high / 1e6)}] | [join $cells { | }] |"
}
set pairs2 {{60e6 100e6} {100e6 140e6} {200e6 240e6} {300e6 340e6} {400e6 440e6}}
lappend lines "" "## IIP2 across the band" "" \
    "Two tones at -30 dBm each at code $code, product at their sum, worst and best of the $samples fixed-seed mismatch fits at tt, in dBm (limit at least +25 dBm). A part without mismatch makes no differential second-order product." "" \
    "| Tones, MHz | Product, MHz | Worst | Best |" "|---|---|---|---|"
foreach pair $pairs2 {
    lassign $pair low high
    set intercepts [lmap name $sample_names {two_tone $name iip2_[expr {int($low / 1e6)}] $low $high 2}]
    lappend lines "| [expr {int($low / 1e6)}] and [expr {int($high / 1e6)}] | [expr {int(($low + $high) / 1e6)}] | [mark [measure::worst_intercept $intercepts] 25 min] | [format %.2f [tcl::mathfunc::max {*}$intercepts]] |"
}

# check
lappend lines "" "## Check against the transistors" "" \
    "Gain and noise figure at tt and code $code, model against the transistor LNA on the netlist of the tt fit (cells extracted where drawn), in dB. The noise figures of the records at the top of the band read high by about the model's gain gap there." "" \
    "| Frequency | Gain, model | Gain, transistors | NF, model | NF, transistors |" "|---|---|---|---|---|"
foreach frequency {100 500 862} {
    lappend lines "| $frequency MHz | [format %.2f [value $model_check gain_$frequency]] | [format %.2f [value $check gain_$frequency]] | [format %.2f [measure::nf_added_db [value $model_check vn_$frequency] 100.0]] | [format %.2f [measure::nf_added_db [value $check vn_$frequency] 100.0]] |"
}

spit [file join $root build records records.md] "[join $lines \n]\n"
file copy -force [file join $root build records records.md] [file join $root doc records.md]
puts [join $lines \n]
