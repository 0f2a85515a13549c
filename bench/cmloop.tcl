set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spice.tcl]

namespace eval cmloop {
    variable codes {0 15}
    variable modes {0 1 2}
    variable sweep "dec 40 1 20e9"
    variable probe_net vcmgate
}

# OPEN-LOOP TOP LEVEL

# Port names of one subcircuit, from its single .subckt line.
proc cmloop::subckt_ports {text cell} {
    set lines [regexp -all -inline -line -nocase "^\\.subckt\\s+$cell\\s.*\$" $text]
    if {[llength $lines] != 1} {
        error "subckt_ports: [llength $lines] definitions of $cell, not 1"
    }
    return [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
}

# The top level with the cmfb instance's vcmgate port on a net of its own, and the probe
# between that net and vcmfb: a 0 V source for the voltage run and a current source into
# vcmfb for the current run, their AC values set by probe_volts and probe_amps.
proc cmloop::open_loop {text ports} {
    variable probe_net
    set driver [lsearch -exact $ports vcmfb]
    set load [lsearch -exact $ports vcmgate]
    if {$driver < 0 || $load < 0} {
        error "open_loop: the cmfb ports \"$ports\" lack vcmfb or vcmgate"
    }

    set lines {}
    set instances 0
    set ends 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {[string index $first 0] ne "*" && [lsearch -exact -nocase $fields $probe_net] >= 0} {
            error "open_loop: the top level already has a net $probe_net: $line"
        }
        if {[string index $first 0] eq "x" && [string tolower [lindex $fields end]] eq "cmfb"} {
            incr instances
            set nodes [lrange $fields 1 end-1]
            if {[llength $nodes] != [llength $ports]} {
                error "open_loop: the cmfb instance has [llength $nodes] nodes for [llength $ports] ports: $line"
            }
            set closing [lindex $nodes $driver]
            if {[lindex $nodes $load] ne $closing} {
                error "open_loop: the cmfb instance does not tie vcmgate to vcmfb: $line"
            }
            lset nodes $load $probe_net
            set line [join [list [lindex $fields 0] {*}$nodes [lindex $fields end]] " "]
        }
        if {$first eq ".ends"} {
            incr ends
            if {!$instances} {
                error "open_loop: no cmfb instance before .ends"
            }
            lappend lines "* LOOP PROBE" \
                "vprobe $probe_net $closing dc 0 ac {probe_volts}" \
                "iprobe 0 $closing dc 0 ac {probe_amps}" ""
        }
        lappend lines $line
    }
    if {$instances != 1 || $ends != 1} {
        error "open_loop: $instances cmfb instances and $ends .ends lines in the top level, not 1 each"
    }
    return [join $lines \n]
}

# DECK AND RUN

# sinks holds, for p and n, the instance names of that side's M5 in the cmfb subcircuit.
proc cmloop::deck {code mode header netlist top fixture sinks} {
    variable sweep
    set lines [list "* Codina common-mode loop at code $code in mode $mode" $header]
    lappend lines ".include \"$netlist\"" ".include \"$top\"" ".include \"$fixture\""
    lappend lines ".param code=$code test=0 mode=$mode probe_volts=1 probe_amps=0" ".control"

    # The fixture's signal source carries ac 1; it is silenced so that the probe is the
    # only excitation, and again after each reset, which reloads it.
    lappend lines "alter vsig acmag = 0" "op"

    # The M5 currents come from the devices, since the degeneration resistor's value moves
    # with the resistor corner. An extracted cmfb holds M5 under names of its own, as one
    # instance or several.
    foreach side {p n} {
        set terms [lmap name [dict get $sinks $side] {string cat "@m.xlna.xcm.$name.msky130_fd_pr__nfet_01v8\[id\]"}]
        lappend lines "let sink_${side}_current = [join $terms " + "]"
        lappend lines "print sink_${side}_current"
    }

    # the CS pair's dump and the outputs' common mode, where the steered current goes
    lappend lines "let dump_level = v(xlna.xcs.dump)" "print dump_level"
    lappend lines "let output_level = (v(outp) + v(outn)) / 2" "print output_level"
    lappend lines "let supply_current = -i(vdd)" "print supply_current"

    lappend lines "set wr_singlescale"
    lappend lines "ac $sweep" "let driver_volts = v(xlna.vcmfb)" "let probe_current = -i(v.xlna.vprobe)"
    lappend lines "wrdata cmloop_mode${mode}_code${code}_voltage.data real(driver_volts) imag(driver_volts) real(probe_current) imag(probe_current)"

    lappend lines "alterparam probe_volts=0" "alterparam probe_amps=1" "reset" "alter vsig acmag = 0"
    lappend lines "ac $sweep" "let driver_volts = v(xlna.vcmfb)" "let probe_current = -i(v.xlna.vprobe)"
    lappend lines "wrdata cmloop_mode${mode}_code${code}_current.data real(driver_volts) imag(driver_volts) real(probe_current) imag(probe_current)"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# LOG AND SWEEP FILES

# One injection run: frequencies with the complex vcmfb voltage and probe current.
proc cmloop::read_injection {path} {
    set columns [measure::read_columns $path]
    if {[llength $columns] != 5} {
        error "read_injection: $path has [llength $columns] columns, not 5"
    }
    lassign $columns freqs volts_re volts_im amps_re amps_im
    set previous 0.0
    foreach freq $freqs {
        if {$freq <= $previous} {
            error "read_injection: $path: frequency $freq does not rise above $previous"
        }
        set previous $freq
    }
    set volts {}
    set amps {}
    foreach vr $volts_re vi $volts_im ar $amps_re ai $amps_im {
        lappend volts [list $vr $vi]
        lappend amps [list $ar $ai]
    }
    return [list $freqs $volts $amps]
}

# TIAN'S LOOP GAIN

proc cmloop::Times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# The voltage run drives 1 V from vcmfb to vcmgate, the current run 1 A into vcmfb; both
# read the vcmfb voltage and the current from vcmfb into vcmgate. Then
# T = 1 / (1 + V1 - I2 + 2 (I1 V2 - V1 I2)) - 1, positive at DC for negative feedback.
proc cmloop::loop_gain {voltage_run current_run} {
    lassign $voltage_run freqs v1s i1s
    lassign $current_run other_freqs v2s i2s
    if {[llength $freqs] != [llength $other_freqs]} {
        error "loop_gain: the runs have [llength $freqs] and [llength $other_freqs] frequencies"
    }
    set gains {}
    foreach freq $freqs other $other_freqs v1 $v1s i1 $i1s v2 $v2s i2 $i2s {
        if {abs($freq - $other) > 1e-9 * $freq} {
            error "loop_gain: the runs differ in frequency, $freq and $other"
        }
        lassign [Times $i1 $v2] cross_re cross_im
        lassign [Times $v1 $i2] self_re self_im
        set re [expr {1 + [lindex $v1 0] - [lindex $i2 0] + 2 * ($cross_re - $self_re)}]
        set im [expr {[lindex $v1 1] - [lindex $i2 1] + 2 * ($cross_im - $self_im)}]
        set size [expr {$re * $re + $im * $im}]
        if {$size == 0} {
            error "loop_gain: the denominator vanishes at $freq Hz"
        }
        lappend gains [list [expr {$re / $size - 1}] [expr {-$im / $size}]]
    }
    return [list $freqs $gains]
}

# PHASE MARGIN

# Phases in degrees with every jump of more than 180 degrees between neighbours taken out.
proc cmloop::unwrap_deg {phases} {
    set unwrapped {}
    set offset 0.0
    set previous {}
    foreach phase $phases {
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend unwrapped $previous
    }
    return $unwrapped
}

# A dict of margin_deg (the least over every unity crossing), unity_hz (where it falls),
# dc_gain_db (at the first frequency) and crossings. Errors where the loop gain at the first
# frequency is not above 1 with a phase within 90 degrees of 0, or never crosses 1.
proc cmloop::margin {freqs gains} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $gains]} {
        error "margin: [llength $freqs] frequencies and [llength $gains] gains"
    }
    set magnitudes {}
    set phases {}
    foreach gain $gains {
        lassign $gain re im
        set size [expr {hypot($re, $im)}]
        if {$size == 0} {
            error "margin: the loop gain is 0"
        }
        lappend magnitudes [expr {20 * log10($size)}]
        lappend phases [expr {atan2($im, $re) * 180 / acos(-1)}]
    }
    set phases [unwrap_deg $phases]

    set dc_gain [lindex $magnitudes 0]
    if {$dc_gain <= 0} {
        error "margin: the loop gain at [lindex $freqs 0] Hz is $dc_gain dB, not above 0 dB"
    }
    if {abs([lindex $phases 0]) >= 90} {
        error "margin: the loop gain at [lindex $freqs 0] Hz has a phase of [lindex $phases 0] degrees, so the loop is not negative feedback"
    }

    set crossings 0
    for {set k 0} {$k < [llength $freqs] - 1} {incr k} {
        set left [lindex $magnitudes $k]
        set right [lindex $magnitudes $k+1]
        if {($left > 0) == ($right > 0)} {
            continue
        }
        incr crossings
        set fraction [expr {$left / ($left - $right)}]
        set low [expr {log10([lindex $freqs $k])}]
        set high [expr {log10([lindex $freqs $k+1])}]
        set unity [expr {10 ** ($low + $fraction * ($high - $low))}]
        set phase [expr {[lindex $phases $k] + $fraction * ([lindex $phases $k+1] - [lindex $phases $k])}]
        set margin [expr {180 + $phase}]
        if {$crossings == 1 || $margin < $worst} {
            set worst $margin
            set worst_unity $unity
        }
    }
    if {!$crossings} {
        error "margin: the loop gain never falls to 0 dB up to [lindex $freqs end] Hz, where it is [lindex $magnitudes end] dB"
    }
    return [dict create margin_deg $worst unity_hz $worst_unity dc_gain_db $dc_gain crossings $crossings]
}

# RUNS AT EACH CODE

proc cmloop::main {root} {
    variable codes
    variable modes
    set dir [spice::environment SIGNOFF_DIR]
    set header [spice::slurp [spice::environment SIGNOFF_HEADER]]
    set netlist [spice::environment SIGNOFF_NETLIST]
    set ports [subckt_ports [spice::slurp $netlist] cmfb]
    set sinks [dict create]
    foreach side {p n} {
        dict set sinks $side [spice::devices [spice::slurp $netlist] cmfb out$side vcmgate s5$side]
    }
    set top [file join $dir codina_lna_open.spice]
    spice::spit $top [open_loop [spice::slurp [spice::top_level $root]] $ports]
    set fixture [file join $root bench fixture.sp]

    # mode 0 keeps the figure names of the locked row
    foreach mode $modes {
        set tag [expr {$mode == 0 ? "" : "mode${mode}_"}]
        set margins {}
        foreach code $codes {
            set name mode${mode}_code$code
            foreach run {voltage current} {
                file delete [file join $dir cmloop_${name}_$run.data]
            }
            set log [spice::simulate $dir cmloop_$name [deck $code $mode $header $netlist $top $fixture $sinks]]
            set excess [expr {min([spice::value $log sink_p_current], [spice::value $log sink_n_current])}]
            set voltage_run [read_injection [file join $dir cmloop_${name}_voltage.data]]
            set current_run [read_injection [file join $dir cmloop_${name}_current.data]]
            set result [margin {*}[loop_gain $voltage_run $current_run]]
            lappend margins [dict get $result margin_deg]

            puts "excess_${tag}code${code}_ma = [format %.4g [expr {$excess * 1e3}]]"
            if {$code == 0} {
                puts "dump_level_${tag}v = [format %.4g [spice::value $log dump_level]]"
                puts "output_level_${tag}v = [format %.4g [spice::value $log output_level]]"
            }
            puts "supply_${tag}code${code}_ma = [format %.4g [expr {[spice::value $log supply_current] * 1e3}]]"
            puts "loop_gain_dc_${tag}code${code}_db = [format %.4g [dict get $result dc_gain_db]]"
            puts "unity_gain_${tag}code${code}_mhz = [format %.4g [expr {[dict get $result unity_hz] * 1e-6}]]"
            puts "phase_margin_${tag}code${code}_deg = [format %.4g [dict get $result margin_deg]]"
        }
        puts "phase_margin_${tag}deg = [format %.4g [tcl::mathfunc::min {*}$margins]]"
    }
}

# Sourced by a test, the file only defines its procedures.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    cmloop::main $root
}
