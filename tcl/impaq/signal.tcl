namespace eval ::impaq {
    namespace export tone sidebands mean power settle worst db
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
# whole periods of f from t0, as {re im}. Between samples y is linear, and the
# exponential is integrated exactly.
proc ::impaq::Coefficient {t y f t0 periods} {
    if {$periods < 1 || $periods != int($periods)} {
        error "a tone is read over a whole number of periods, not $periods"
    }
    set t1 [expr {$t0 + $periods / double($f)}]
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
