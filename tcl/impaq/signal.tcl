namespace eval ::impaq {
    namespace export tone sidebands fitted_sidebands mean power ramp_end settle worst db
}

proc ::impaq::db {ratio} {
    if {$ratio <= 0} {
        error "no dB value of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Lowest or highest of a list, refusing an empty one.
proc ::impaq::worst {values direction} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    switch -- $direction {
        min { return [tcl::mathfunc::min {*}$values] }
        max { return [tcl::mathfunc::max {*}$values] }
        default { error "direction must be min or max, not $direction" }
    }
}

# The value furthest from a target, with its sign kept.
proc ::impaq::furthest {values target} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($pick - $target)} {
            set pick $value
        }
    }
    return $pick
}

# Samples of t and y from t0 to t1, with both ends interpolated in.
proc ::impaq::Window {t y t0 t1} {
    set count [llength $t]
    if {$count != [llength $y]} {
        error "time and value vectors differ in length"
    }

    # a window computed to end on the last sample may miss it by rounding
    set slack [expr {1e-9 * abs($t1 - $t0)}]
    if {$t0 < [lindex $t 0] && $t0 >= [lindex $t 0] - $slack} {
        set t0 [lindex $t 0]
    }
    if {$t1 > [lindex $t end] && $t1 <= [lindex $t end] + $slack} {
        set t1 [lindex $t end]
    }
    if {$count < 2 || $t0 < [lindex $t 0] || $t1 > [lindex $t end] || $t1 <= $t0} {
        error "window $t0 to $t1 lies outside the trace\
            ([lindex $t 0] to [lindex $t end])"
    }
    set times [list $t0]
    set values [list [At $t $y $t0]]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $t $index]
        if {$time > $t0 && $time < $t1} {
            lappend times $time
            lappend values [lindex $y $index]
        }
    }
    lappend times $t1
    lappend values [At $t $y $t1]
    return [list $times $values]
}

# Linear interpolation of y at time.
proc ::impaq::At {t y time} {
    set low 0
    set high [expr {[llength $t] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $t $low]
    set tb [lindex $t $high]
    set ya [lindex $y $low]
    set yb [lindex $y $high]
    if {$tb == $ta} {
        return $yb
    }
    return [expr {$ya + ($yb - $ya) * ($time - $ta) / ($tb - $ta)}]
}

# Mean of y over t0 to t1, trapezoidal.
proc ::impaq::mean {t y t0 t1} {
    lassign [Window $t $y $t0 $t1] times values
    set area 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set dt [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set area [expr {$area + 0.5 * $dt * ([lindex $values $index] + [lindex $values $index-1])}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Complex Fourier coefficient (1/T) integral of y exp(-j 2 pi f t) over
# whole periods of f from t0, as {re im}.
proc ::impaq::Coefficient {t y f t0 periods} {
    if {$periods < 1 || $periods != int($periods)} {
        error "a tone is read over a whole number of periods, not $periods"
    }
    return [Projection $t $y $f $t0 [expr {$t0 + $periods / double($f)}]]
}

# Mean of y exp(-j 2 pi f t) from t0 to t1, as {re im}. Between samples y is
# linear, and the exponential is integrated exactly.
proc ::impaq::Projection {t y f t0 t1} {
    lassign [Window $t $y $t0 $t1] times values
    set w [expr {2.0 * acos(-1) * $f}]
    set re 0.0
    set im 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set ta [lindex $times $index-1]
        set tb [lindex $times $index]
        set ya [lindex $values $index-1]
        set yb [lindex $values $index]
        set h [expr {$tb - $ta}]
        if {$h <= 0} {
            continue
        }
        set x [expr {$w * $h}]
        # weights of ya and yb for exp(-j w t) on a linear segment
        if {abs($x) < 1e-4} {
            set ar [expr {$h / 2.0}]
            set ai [expr {-$h * $x / 6.0}]
            set br [expr {$h / 2.0}]
            set bi [expr {-$h * $x / 3.0}]
        } else {
            set c [expr {cos($x)}]
            set s [expr {sin($x)}]
            # integrals over u from 0 to h of e^{-jwu} and of (u/h) e^{-jwu}
            set er [expr {$s / $w}]
            set ei [expr {($c - 1.0) / $w}]
            set br [expr {($c + $x * $s - 1.0) / ($w * $x)}]
            set bi [expr {($x * $c - $s) / ($w * $x)}]
            set ar [expr {$er - $br}]
            set ai [expr {$ei - $bi}]
        }
        set rotation_re [expr {cos($w * $ta)}]
        set rotation_im [expr {-sin($w * $ta)}]
        set sr [expr {$ya * $ar + $yb * $br}]
        set si [expr {$ya * $ai + $yb * $bi}]
        set re [expr {$re + $rotation_re * $sr - $rotation_im * $si}]
        set im [expr {$im + $rotation_re * $si + $rotation_im * $sr}]
    }
    set span [expr {$t1 - $t0}]
    return [list [expr {$re / $span}] [expr {$im / $span}]]
}

# Amplitude and phase (degrees) of the tone A cos(2 pi f t + phase) in y.
proc ::impaq::tone {t y f t0 periods} {
    lassign [Coefficient $t $y $f $t0 $periods] re im
    return [list [expr {2.0 * hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1)}]]
}

# Wanted (-f) and image (+f) sideband amplitudes of I + jQ.
proc ::impaq::sidebands {t i q f t0 periods} {
    lassign [Coefficient $t $i $f $t0 $periods] ir ii
    lassign [Coefficient $t $q $f $t0 $periods] qr qi
    # Z(+f) = C_i + j C_q; Z(-f) = conj(C_i) + j conj(C_q)
    set image [expr {hypot($ir - $qi, $ii + $qr)}]
    set wanted [expr {hypot($ir + $qi, -$ii + $qr)}]
    return [list $wanted $image]
}

# Wanted (-f) and image (+f) sideband amplitudes of I + jQ from t0 to t1, a
# span that need not hold whole periods, as {wanted image}. Each channel is
# fitted by least squares with a cosine, a sine and an offset, so an offset
# does not leak into the sidebands. Half an IF period is enough, because
# there the two sidebands are orthogonal.
proc ::impaq::fitted_sidebands {t i q f t0 t1} {
    set span [expr {double($t1) - $t0}]
    set w [expr {2.0 * acos(-1) * $f}]
    if {$span <= 0 || $w * $span < acos(-1) * (1.0 - 1e-9)} {
        error "a sideband fit needs at least half a period, not [expr {$span * $f}] of one"
    }

    # gram matrix of cos, sin and 1 over the span, divided by the span
    set cc [expr {(0.5 + (sin(2.0 * $w * $t1) - sin(2.0 * $w * $t0)) / (4.0 * $w * $span))}]
    set ss [expr {1.0 - $cc}]
    set cs [expr {-(cos(2.0 * $w * $t1) - cos(2.0 * $w * $t0)) / (4.0 * $w * $span)}]
    set c1 [expr {(sin($w * $t1) - sin($w * $t0)) / ($w * $span)}]
    set s1 [expr {-(cos($w * $t1) - cos($w * $t0)) / ($w * $span)}]
    set gram [list [list $cc $cs $c1] [list $cs $ss $s1] [list $c1 $s1 1.0]]

    set fits {}
    foreach y [list $i $q] {
        lassign [Projection $t $y $f $t0 $t1] re im
        lassign [Projection $t $y 0.0 $t0 $t1] mean
        lappend fits [Solve3 $gram [list $re [expr {-$im}] $mean]]
    }
    lassign [lindex $fits 0] ic is
    lassign [lindex $fits 1] qc qs

    # I = (Wr + Mr) cos + (Wi - Mi) sin, Q = (Wi + Mi) cos + (Mr - Wr) sin
    set wanted [expr {hypot(($ic - $qs) / 2.0, ($is + $qc) / 2.0)}]
    set image [expr {hypot(($ic + $qs) / 2.0, ($qc - $is) / 2.0)}]
    return [list $wanted $image]
}

# Solution x of the 3 by 3 system a x = b, by Cramer's rule.
proc ::impaq::Solve3 {a b} {
    set determinant [Det3 $a]
    set scale 1.0
    foreach row $a {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {abs($determinant) < 1e-9 * $scale ** 3} {
        error "singular system"
    }
    set x {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced {}
        for {set row 0} {$row < 3} {incr row} {
            lappend replaced [lreplace [lindex $a $row] $column $column [lindex $b $row]]
        }
        lappend x [expr {[Det3 $replaced] / $determinant}]
    }
    return $x
}

proc ::impaq::Det3 {a} {
    lassign $a r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h k
    return [expr {$a * ($e * $k - $f * $h) - $b * ($d * $k - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Mean supply power in W from the current i (positive into the supply's
# plus node, as ngspice reports a source) and the supply voltage v.
proc ::impaq::power {t i v t0 t1} {
    if {[llength $i] != [llength $v]} {
        error "current and voltage vectors differ in length"
    }
    set product {}
    foreach current $i voltage $v {
        lappend product [expr {-$current * $voltage}]
    }
    return [mean $t $product $t0 $t1]
}

# Time at which a supply ramp ends, where the supply first reaches its last
# value.
proc ::impaq::ramp_end {t supply} {
    if {[llength $t] != [llength $supply] || [llength $t] < 2} {
        error "time and supply vectors differ in length or are empty"
    }
    set final [lindex $supply end]
    foreach time $t value $supply {
        if {$value >= 0.999 * $final} {
            return $time
        }
    }
    error "the supply never reaches its last value"
}

# Time from start until y stays within tolerance (a fraction) of its last
# value.
proc ::impaq::settle {t y start tolerance} {
    if {[llength $t] != [llength $y] || [llength $t] < 2} {
        error "time and value vectors differ in length or are empty"
    }
    if {$start >= [lindex $t end]} {
        error "the trace ends before the settling starts"
    }
    set final [lindex $y end]
    set band [expr {abs($final) * $tolerance}]
    set last $start
    for {set index [expr {[llength $t] - 1}]} {$index >= 0} {incr index -1} {
        set time [lindex $t $index]
        if {$time < $start} {
            break
        }
        if {abs([lindex $y $index] - $final) > $band} {
            set last [lindex $t [expr {min($index + 1, [llength $t] - 1)}]]
            break
        }
    }
    return [expr {$last - $start}]
}

# Refuses a start-up whose final values are not all within the fraction of
# their expected values, because a dead bias settles at once.
proc ::impaq::started {finals expected fraction} {
    if {[llength $finals] != [llength $expected] || [llength $finals] == 0} {
        error "[llength $finals] final values for [llength $expected] expected ones"
    }
    foreach final $finals value $expected {
        if {$value == 0 || abs($final - $value) > $fraction * abs($value)} {
            error [format "not started: final %.4g against %.4g expected" $final $value]
        }
    }
    return 1
}
