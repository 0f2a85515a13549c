set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl breakdown.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl spice.tcl]
namespace import spice::*

# The behavioural model's parameters from block simulations at the corner, then the model and
# the transistor LNA at 500 MHz at every code.
set dir [environment SIGNOFF_DIR]
set header [slurp [environment SIGNOFF_HEADER]]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]
set osdi [file join $root build model codina.osdi]
if {![file exists $osdi]} {
    error "model.tcl: no $osdi; make model compiles it"
}
if {![regexp -line {^\.temp\s+(\S+)$} $header -> temp] || ![regexp -line {^\.param vdd=(\S+)$} $header -> vdd]} {
    error "model.tcl: the header has no .temp and .param vdd line"
}

proc block {name body} {
    global header netlist
    return "* Codina model fit, $name\n$header\n.include \"$netlist\"\n$body\n.end\n"
}

# The deck's text with one default .param value replaced.
proc with_param {text name value} {
    if {[regsub -line "^(\\.param .*\\m$name=)\\S+" $text "\\1$value" text] != 1} {
        error "model.tcl: no single .param $name in the deck"
    }
    return $text
}

proc density {path pattern} {
    return [expr {[model::group_density [breakdown::contributions [slurp $path]] $pattern] / 2.0}]
}

# ROUTE CAPACITANCE
# each model node carries the capacitance of its routes in the extracted top level, every
# capacitor counted as if its other end were ground
set wire [dict create]
foreach line [split [slurp [top_level $root]] \n] {
    if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b farads]} {
        set value [measure::Number $farads "route capacitor between $a and $b"]
        foreach node [list $a $b] {
            if {![dict exists $wire $node]} {
                dict set wire $node 0.0
            }
            dict set wire $node [expr {[dict get $wire $node] + $value}]
        }
    }
}
foreach node {inp inn dp dn outp outn} {
    if {![dict exists $wire $node]} {
        error "model.tcl: the extracted top level has no route capacitance on $node"
    }
}

# CG PAIR INTO THE MIRROR
set cg [simulate $dir model_cg [block "CG pair into the mirror" [slurp [file join $root bench model_cg.sp]]]]
# CS PAIR, outputs held at the diode-node voltage
set vout [expr {([value $cg diode_p_v] + [value $cg diode_n_v]) / 2}]
set cs [simulate $dir model_cs [block "CS pair" [with_param [slurp [file join $root bench model_cs.sp]] vout $vout]]]
# LOAD AND CM SINKS
set out [simulate $dir model_out [block "load and CM sinks" [with_param [slurp [file join $root bench model_out.sp]] vout $vout]]]

# FIT, ONE SIDE AT A TIME
# the p side runs from inp through dp to outn, the n side from inn through dn to outp
set sides {p {inp dp outn} n {inn dn outp}}
set fits [dict create]
foreach {side nodes} $sides {
    lassign $nodes pin diode output
    set f [dict create]
    # CG device: the drain current g1*v - gds*v(d) with the diode's gd loading the drain
    set gd [value $cg gd_$side]
    set gds [value $cg gds_$side]
    set g1 [value $cg g1_$side]
    set g1s [expr {$g1 * ($gd + $gds) / $gd}]
    dict set f g1 $g1s
    dict set f gds $gds
    # pin
    dict set f gx [expr {[value $cg gin_$side] + [value $cs gin_$side] - $g1}]
    dict set f cin [expr {[value $cg cin_$side] + [value $cs cin_$side] + [dict get $wire $pin]}]
    # diode node
    set cd [model::pole_capacitance [expr {$gd + $gds}] [value $cg pole_$side]]
    dict set f gd $gd
    dict set f cd [expr {$cd + [dict get $wire $diode]}]
    # mirror ratio and feedback capacitance over the codes
    set ratios {}
    set feedback {}
    for {set code 0} {$code < 16} {incr code} {
        lappend ratios [value $cg n_${side}_$code]
        set r [list [value $cg ro_${side}_re_$code] [value $cg ro_${side}_im_$code]]
        lappend feedback [model::feedback_capacitance [expr {$gd + $gds}] $cd $r 500e6]
    }
    set bits [model::bits $ratios]
    foreach name {n_fixed n_bit0 n_bit1 n_bit2 n_bit3} value $bits {
        dict set f $name $value
    }
    set cfb [expr {[tcl::mathop::+ {*}$feedback] / 16.0}]
    dict set f cfb $cfb
    # the mirror's output admittance against N, then the CS pair, the CM sinks, the load and the wire
    set gos {}
    set cos {}
    for {set code 0} {$code < 16} {incr code} {
        set y [list [value $cg yo_${side}_re_$code] [value $cg yo_${side}_im_$code]]
        set r [list [value $cg ro_${side}_re_$code] [value $cg ro_${side}_im_$code]]
        lassign [model::output_admittance $y $r [lindex $ratios $code] $gd $cfb 500e6] go co
        lappend gos $go
        lappend cos $co
    }
    lassign [model::line $ratios $gos] go_fixed go_unit
    lassign [model::line $ratios $cos] co_fixed co_unit
    dict set f go_fixed [expr {$go_fixed + [value $cs go_$side] + [value $out gcm_$side]}]
    dict set f go_unit $go_unit
    dict set f co_fixed [expr {$co_fixed + [value $cs co_$side] + [value $out ccm_$side] + [value $out cl_side] + [dict get $wire $output]}]
    dict set f co_unit $co_unit
    # CG path: the mirror's output current against the pin voltage, referred to the CG drain
    lassign [measure::read_columns [file join $dir cg_curve_$side.txt]] sweep pin - current
    set n8 [lindex $ratios 8]
    lassign [model::curvature $pin $current [model::at_nearest $sweep $pin 0.0] [model::at_nearest $sweep $current 0.0]] c1 c2 c3
    dict set f a2cg [expr {-$c2 / $n8 * ($gd + $gds) / $gd}]
    dict set f a3cg [expr {-$c3 / $n8 * ($gd + $gds) / $gd}]
    set dc_g1($side) [expr {-$c1 / $n8}]
    # CS path: the drain current against the gate voltage, referred to the pin through k
    set k [value $cs k_$side]
    set column [expr {$side eq "p" ? 0 : 4}]
    set columns [measure::read_columns [file join $dir cs_curve.txt]]
    set gate [lindex $columns [expr {$column + 1}]]
    set drain {}
    foreach value [lindex $columns [expr {$column + 3}]] {
        lappend drain [expr {-$value}]
    }
    set sweep [lindex $columns $column]
    lassign [model::curvature $gate $drain [model::at_nearest $sweep $gate 0.0] [model::at_nearest $sweep $drain 0.0]] d1 d2 d3
    dict set f kgm2 [value $cs kgm2_$side]
    # the pole that gives the CS path's phase at 500 MHz
    dict set f fcs [expr {500e6 * [value $cs kgm2_500_$side] / -[value $cs kgm2_500_im_$side]}]
    dict set f a2cs [expr {$d2 * $k ** 2}]
    dict set f a3cs [expr {$d3 * $k ** 3}]
    set dc_kgm2($side) [expr {$d1 * $k}]
    dict set f vin_dc [value $cg pin_${side}_v]
    dict set f vout_dc $vout
    dict set fits $side $f
}

# NOISE CURRENTS, A SIDE
# Each .noise output is the difference of the two sides' currents, so a side holds half.
set low 20e6
set high 200e6
set noise [dict create]
foreach {name file pattern} {
    cg cg_short {^(m|r)\.xcg\.}
    sink cg_open {^(m|r)\.xcg\.}
    cs cs {^(m|r)\.xcs\.}
    cm cm {^(m|r)\.xcm\.}
} {
    lassign [model::white_flicker $low [density [file join $dir ${file}_20meg.txt] $pattern] \
        $high [density [file join $dir ${file}_200meg.txt] $pattern]] white flicker
    dict set noise ${name}_w $white
    dict set noise ${name}_f $flicker
}
proc side_ratio {side code} {
    global fits
    return [model::ratio [lmap name {n_fixed n_bit0 n_bit1 n_bit2 n_bit3} {dict get $fits $side $name}] $code]
}
set n_fixed [expr {([dict get $fits p n_fixed] + [dict get $fits n n_fixed]) / 2}]
foreach frequency {20meg 200meg} {
    set points {}
    foreach code {0 8 15} {
        lappend points [list [expr {([side_ratio p $code] + [side_ratio n $code]) / 2}] \
            [density [file join $dir mirror_code${code}_$frequency.txt] {^(m|r)\.xmir\.}]]
    }
    set mirror($frequency) [model::mirror_split $n_fixed {*}$points]
}
foreach {name index} {diode 0 fixed_units 1 trim_units 2} {
    lassign [model::white_flicker $low [lindex $mirror(20meg) $index] $high [lindex $mirror(200meg) $index]] white flicker
    dict set noise ${name}_w $white
    dict set noise ${name}_f $flicker
}

# The benches see the noise of the CG devices and of the diode side after the diode node's current
# has split between gd and the CG device's gds, and that of the sinks after the pin's current has
# split between the CG device and gx. The model makes those splits itself, so its sources are the
# noise before them.
proc mean {name} {
    global fits
    return [expr {([dict get $fits p $name] + [dict get $fits n $name]) / 2}]
}
set drain_loaded [expr {([value $cg g1_p] + [value $cg g1_n]) / 2}]
set drain_split [expr {([mean gd] + [mean gds]) / [mean gd]}]
set pin_split [expr {($drain_loaded + [mean gx]) / $drain_loaded}]
foreach {name split} [list cg $drain_split diode $drain_split sink $pin_split] {
    foreach part {w f} {
        dict set noise ${name}_$part [expr {[dict get $noise ${name}_$part] * $split ** 2}]
    }
}

# PARAMETERS
set rl [value $out rl_ohm]
set lines [list "* Codina model parameters, generated by bench/model.tcl from block simulations at $corner; do not edit" \
    ".param codina_rl=$rl codina_rl_mode1=[value $out rl_mode1_ohm] codina_rl_mode2=[value $out rl_mode2_ohm]"]
foreach side {p n} {
    set card ".model codina_$side codina_side"
    dict for {name value} [dict merge [dict get $fits $side] $noise] {
        append card "\n+ $name=[format %.6g $value]"
    }
    lappend lines $card
}
set parameters [file join $dir codina_parameters.spice]
spit $parameters "[join $lines \n]\n"

puts "model_g1_ms = [format %.3f [expr {1000 * [value $cg g1_p]}]]"
puts "model_g1_dc_ms = [format %.3f [expr {1000 * $dc_g1(p)}]]"
puts "model_kgm2_ms = [format %.3f [expr {1000 * [dict get $fits p kgm2]}]]"
puts "model_kgm2_dc_ms = [format %.3f [expr {1000 * $dc_kgm2(p)}]]"
puts "model_n_code8 = [format %.4f [lindex [lsort -real [list [value $cg n_p_8] [value $cg n_n_8]]] 0]]"
puts "model_pole_ghz = [format %.3f [expr {[value $cg pole_p] / 1e9}]]"
puts "model_rl_ohm = [format %.1f $rl]"
puts "temperature_c = $temp"
puts "supply_v = $vdd"

# MODEL AND TRANSISTORS AT 500 MHZ
# mode 0 at every code, then modes 1 and 2 at the ends and the middle of the code range
set loop [list ".control" "pre_osdi $osdi" "foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15" \
    "alterparam code=\$c" "reset" "ac lin 1 500meg 500meg" "let gain = db(v(outp,outn)/v(inp,inn))" \
    "echo gain_db_\$c = \$&gain" "end" \
    "foreach m 1 2" "alterparam mode=\$m" "foreach c 0 8 15" \
    "alterparam code=\$c" "reset" "ac lin 1 500meg 500meg" "let gain = db(v(outp,outn)/v(inp,inn))" \
    "echo gain_db_mode{\$m}_\$c = \$&gain" "end" "end" ".endc"]
set model_deck [join [list "* Codina model at 500 MHz, every code" ".temp $temp" ".param vdd=$vdd code=0 test=0 mode=0" \
    ".include \"[file join $root model codina.spice]\"" ".include \"$parameters\"" \
    ".include \"[file join $root bench fixture.sp]\"" {*}$loop ".end"] \n]
set transistor_deck [join [list "* Codina LNA at 500 MHz, every code" $header ".include \"$netlist\"" ".param code=0 test=0 mode=0" \
    ".include \"[top_level $root]\"" ".include \"[file join $root bench fixture.sp]\"" \
    {*}[lreplace $loop 1 1] ".end"] \n]
set model_log [simulate $dir model_va $model_deck]
set transistor_log [simulate $dir model_lna $transistor_deck]
set model_gains {}
set transistor_gains {}
for {set code 0} {$code < 16} {incr code} {
    lappend model_gains [value $model_log gain_db_$code]
    lappend transistor_gains [value $transistor_log gain_db_$code]
}
lassign [model::worst_error $model_gains $transistor_gains] worst where
puts "gain_error_db = [format %.4f $worst]"
puts "gain_error_code = $where"
puts "model_gain_db_code$where = [format %.3f [lindex $model_gains $where]]"
puts "transistor_gain_db_code$where = [format %.3f [lindex $transistor_gains $where]]"
foreach mode {1 2} {
    set model_gains {}
    set transistor_gains {}
    foreach code {0 8 15} {
        lappend model_gains [value $model_log gain_db_mode${mode}_$code]
        lappend transistor_gains [value $transistor_log gain_db_mode${mode}_$code]
    }
    lassign [model::worst_error $model_gains $transistor_gains] worst where
    puts "gain_error_mode${mode}_db = [format %.4f $worst]"
    puts "gain_error_mode${mode}_code = [lindex {0 8 15} $where]"
}
