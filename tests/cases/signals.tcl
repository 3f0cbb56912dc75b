# Hand-computed test signals. Each proc returns {t values...} on a uniform
# grid; the expected answers are worked out in the test files.

proc case_grid {span step} {
    set t {}
    set count [expr {int(round($span / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend t [expr {$index * $step}]
    }
    return $t
}

# I = a cos(w t + phase_i) + offset, Q the same with its own amplitude and phase
proc case_quadrature {t f amplitude_i phase_i amplitude_q phase_q {offset_i 0.0} {offset_q 0.0}} {
    set w [expr {2.0 * acos(-1) * $f}]
    set degree [expr {acos(-1) / 180.0}]
    set i {}
    set q {}
    foreach time $t {
        lappend i [expr {$amplitude_i * cos($w * $time + $phase_i * $degree) + $offset_i}]
        lappend q [expr {$amplitude_q * cos($w * $time + $phase_q * $degree) + $offset_q}]
    }
    return [list $i $q]
}

# Settled zero-IF outputs for an RF tone on the LO at the given phase, for I
# and Q channels of complex gain ci and cq (each {amplitude degrees}); the
# rotation (Hz) turns the phase slowly as a wrong LO period would.
proc case_zero_if {t rf_phase ci cq offset_i offset_q {rotation 0.0}} {
    lassign $ci amplitude_i angle_i
    lassign $cq amplitude_q angle_q
    set degree [expr {acos(-1) / 180.0}]
    set i {}
    set q {}
    foreach time $t {
        set phase [expr {$rf_phase * $degree + 2.0 * acos(-1) * $rotation * $time}]
        lappend i [expr {$amplitude_i * cos($phase + $angle_i * $degree) + $offset_i}]
        lappend q [expr {$amplitude_q * cos($phase + $angle_q * $degree) + $offset_q}]
    }
    return [list $i $q]
}

# A trapezoid pulse train: period, delay of the first rise, width at half
# swing, and 0 to 100 % edge time.
proc case_pulses {t period delay width edge swing} {
    set y {}
    foreach time $t {
        set phase [expr {fmod($time - $delay + 10 * $period, $period)}]
        set rise_end $edge
        set fall_start [expr {$width}]
        set fall_end [expr {$width + $edge}]
        if {$phase < $rise_end} {
            lappend y [expr {$swing * $phase / $edge}]
        } elseif {$phase < $fall_start} {
            lappend y $swing
        } elseif {$phase < $fall_end} {
            lappend y [expr {$swing * (1.0 - ($phase - $fall_start) / $edge)}]
        } else {
            lappend y 0.0
        }
    }
    return $y
}
