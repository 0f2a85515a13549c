source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Fits of the behavioural model's parameters to block simulations, one procedure an equation of
# model/codina.va. Every input is checked, and a fit that has no answer stops the bench.
namespace eval model {
    variable pi 3.14159265358979
}

# LINEAR ALGEBRA

# The solution of a square system by Gaussian elimination with partial pivoting.
proc model::Solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size || $size == 0} {
        error "Solve: the system has [llength $matrix] rows and [llength $vector] values"
    }
    set largest 0.0
    for {set row 0} {$row < $size} {incr row} {
        if {[llength [lindex $matrix $row]] != $size} {
            error "Solve: row $row has [llength [lindex $matrix $row]] columns, not $size"
        }
        lset matrix $row [lmap value [lindex $matrix $row] {expr {double($value)}}]
        foreach value [lindex $matrix $row] {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    set vector [lmap value $vector {expr {double($value)}}]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) <= 1e-12 * $largest} {
            error "Solve: the system is singular"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Least squares of y against the columns of a design matrix, one row a point.
proc model::LeastSquares {rows ys} {
    if {[llength $rows] != [llength $ys]} {
        error "LeastSquares: [llength $rows] rows and [llength $ys] values"
    }
    set width [llength [lindex $rows 0]]
    if {[llength $rows] < $width} {
        error "LeastSquares: [llength $rows] points for $width unknowns"
    }
    set normal {}
    set right {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows y $ys {
            set sum [expr {$sum + [lindex $row $i] * $y}]
        }
        lappend right $sum
    }
    return [Solve $normal $right]
}

proc model::Numbers {values what} {
    set result {}
    foreach value $values {
        lappend result [measure::Number $value $what]
    }
    return $result
}

# CURVATURE

# The coefficients c1, c2 and c3 of y - y0 = c1*x + c2*x^2 + c3*x^3 + c4*x^4 about the point where
# x = x0, fitted by least squares over a DC sweep. The sweep is scaled to its half span, so the
# fit stays well conditioned at millivolts; the fourth order keeps the edges of the sweep from
# leaning on c3.
proc model::curvature {xs ys x0 y0} {
    set xs [Numbers $xs curvature]
    set ys [Numbers $ys curvature]
    if {[llength $xs] != [llength $ys] || [llength $xs] < 9} {
        error "curvature: [llength $xs] sweep points and [llength $ys] values, 9 or more needed"
    }
    set span 0.0
    foreach x $xs {
        set span [expr {max($span, abs($x - $x0))}]
    }
    if {$span == 0.0} {
        error "curvature: the sweep does not move x"
    }
    set rows {}
    set values {}
    foreach x $xs y $ys {
        set u [expr {($x - $x0) / $span}]
        lappend rows [list $u [expr {$u ** 2}] [expr {$u ** 3}] [expr {$u ** 4}]]
        lappend values [expr {$y - $y0}]
    }
    lassign [LeastSquares $rows $values] d1 d2 d3
    return [list [expr {$d1 / $span}] [expr {$d2 / $span ** 2}] [expr {$d3 / $span ** 3}]]
}

# The value of ys where xs is nearest x, for the rest point of a sweep.
proc model::at_nearest {xs ys x} {
    if {![llength $xs] || [llength $xs] != [llength $ys]} {
        error "at_nearest: [llength $xs] points and [llength $ys] values"
    }
    set best 0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {abs([lindex $xs $i] - $x) < abs([lindex $xs $best] - $x)} {
            set best $i
        }
    }
    if {abs([lindex $xs $best] - $x) > 1e-12 * max(1.0, abs($x))} {
        error "at_nearest: the sweep has no point at $x"
    }
    return [lindex $ys $best]
}

# NOISE

# White and flicker parts of a noise current measured at two frequencies, S = W + F/f, in A^2/Hz
# and A^2. A noise that does not fall with frequency is taken as white at the upper frequency.
proc model::white_flicker {f1 s1 f2 s2} {
    foreach value [list $f1 $s1 $f2 $s2] {
        measure::Number $value white_flicker
    }
    if {!($f1 > 0) || !($f2 > $f1)} {
        error "white_flicker: frequencies $f1 and $f2 are not rising and positive"
    }
    if {!($s1 > 0) || !($s2 > 0)} {
        error "white_flicker: noise densities $s1 and $s2 must be positive"
    }
    set flicker [expr {($s1 - $s2) / (1.0 / $f1 - 1.0 / $f2)}]
    if {$flicker <= 0} {
        return [list $s2 0.0]
    }
    set white [expr {$s2 - $flicker / $f2}]
    if {$white < 0} {
        error "white_flicker: the densities $s1 at $f1 and $s2 at $f2 fall faster than 1/f"
    }
    return [list $white $flicker]
}

# The noise density, in A^2/Hz, that the elements whose names match a pattern give at the
# output of a .noise run whose output is a current converted at 1 V/A.
proc model::group_density {contributions pattern} {
    set sum 0.0
    set found 0
    dict for {element value} $contributions {
        if {$element in {inoise_spectrum onoise_spectrum}} {
            continue
        }
        if {[regexp $pattern $element]} {
            set sum [expr {$sum + $value ** 2}]
            incr found
        }
    }
    if {!$found} {
        error "group_density: no element matches $pattern"
    }
    return $sum
}

# The mirror's output noise at three codes split into the diode side, which the output copies N^2
# times, the fixed output units, and the trimmed units, which grow with N - n_fixed:
# S = N^2 * Sd + Sf + (N - n_fixed) * Su. Each of the three is a list {N S}.
proc model::mirror_split {n_fixed low middle high} {
    measure::Number $n_fixed mirror_split
    set rows {}
    set values {}
    foreach point [list $low $middle $high] {
        if {[llength $point] != 2} {
            error "mirror_split: \"$point\" is not a ratio and a density"
        }
        lassign [Numbers $point mirror_split] n s
        if {!($n > 0) || !($s > 0)} {
            error "mirror_split: ratio $n and density $s must be positive"
        }
        lappend rows [list [expr {$n ** 2}] 1.0 [expr {$n - $n_fixed}]]
        lappend values $s
    }
    set parts [Solve $rows $values]
    foreach part $parts {
        if {$part < 0} {
            error "mirror_split: the densities $values at the ratios give a negative part: $parts"
        }
    }
    return $parts
}

# MIRROR AND OUTPUT

# The mirror ratio of the fixed units and of each trim bit, by least squares over all 16 codes.
proc model::bits {ratios} {
    set ratios [Numbers $ratios bits]
    if {[llength $ratios] != 16} {
        error "bits: [llength $ratios] ratios, not 16"
    }
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        lappend rows [list 1.0 [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}] [expr {$code >> 3}]]
    }
    return [LeastSquares $rows $ratios]
}

# The ratio that the bits give at a code.
proc model::ratio {bits code} {
    lassign $bits fixed b0 b1 b2 b3
    return [expr {$fixed + $b0 * ($code & 1) + $b1 * (($code >> 1) & 1) + $b2 * (($code >> 2) & 1) + $b3 * ($code >> 3)}]
}

# a and b of y = a + b*x by least squares.
proc model::line {xs ys} {
    set rows {}
    foreach x [Numbers $xs line] {
        lappend rows [list 1.0 $x]
    }
    return [LeastSquares $rows [Numbers $ys line]]
}

# The diode node's capacitance from its conductance and its pole.
proc model::pole_capacitance {gd pole} {
    variable pi
    if {!([measure::Number $gd pole_capacitance] > 0) || !([measure::Number $pole pole_capacitance] > 0)} {
        error "pole_capacitance: conductance $gd and pole $pole must be positive"
    }
    return [expr {$gd / (2 * $pi * $pole)}]
}

proc model::Cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::Cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br ** 2 + $bi ** 2}]
    if {$size == 0} {
        error "Cdiv: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

# The output units' gate-drain capacitance, from the diode node's answer r = v(d)/v(out) when the
# output alone is driven at f: (gd + s*cd) * v(d) = s * cfb * (v(out) - v(d)).
proc model::feedback_capacitance {gd cd r f} {
    variable pi
    set omega [expr {2 * $pi * $f}]
    lassign [Cdiv [Cmul $r [list $gd [expr {$omega * $cd}]]] [list [expr {$omega * [lindex $r 1]}] [expr {$omega * (1 - [lindex $r 0])}]]] cfb
    return $cfb
}

# The mirror's own output conductance and capacitance at f, from its measured output admittance y,
# once the current through cfb and the copy of the diode node's answer are taken out:
# go + s*co = y - s*cfb*(1 - r) - N*gd*r.
proc model::output_admittance {y r n gd cfb f} {
    variable pi
    set omega [expr {2 * $pi * $f}]
    lassign $y yr yi
    lassign $r rr ri
    set go [expr {$yr - $omega * $cfb * $ri - $n * $gd * $rr}]
    set bo [expr {$yi - $omega * $cfb * (1 - $rr) - $n * $gd * $ri}]
    return [list $go [expr {$bo / $omega}]]
}

# RESULT

# The greatest |a - b| over two lists of gains in dB, with the index where it falls.
proc model::worst_error {model transistors} {
    set model [Numbers $model worst_error]
    set transistors [Numbers $transistors worst_error]
    if {![llength $model] || [llength $model] != [llength $transistors]} {
        error "worst_error: [llength $model] model gains and [llength $transistors] transistor gains"
    }
    set worst -1.0
    set where -1
    for {set index 0} {$index < [llength $model]} {incr index} {
        set gap [expr {abs([lindex $model $index] - [lindex $transistors $index])}]
        if {$gap > $worst} {
            set worst $gap
            set where $index
        }
    }
    return [list $worst $where]
}
