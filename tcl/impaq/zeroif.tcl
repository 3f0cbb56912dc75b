namespace eval ::impaq::zeroif {
    namespace export segment analyse magnitude irr
}

# Settled I and Q of one zero-IF segment: means over whole LO periods in two
# halves from t0. A segment whose output moves by more than the drift limit
# (a fraction of its own magnitude) between the halves gives no figure,
# because a slightly wrong LO frequency makes zero IF rotate slowly.
proc ::impaq::zeroif::segment {t i q t0 period count {limit 1e-3}} {
    if {$count < 2 || $count % 2} {
        error "a zero-IF segment needs an even number of LO periods, not $count"
    }
    set half [expr {$count / 2 * $period}]
    set middle [expr {$t0 + $half}]
    set end [expr {$middle + $half}]
    set i1 [::impaq::mean $t $i $t0 $middle]
    set i2 [::impaq::mean $t $i $middle $end]
    set q1 [::impaq::mean $t $q $t0 $middle]
    set q2 [::impaq::mean $t $q $middle $end]
    set size [expr {hypot($i2, $q2)}]
    set drift [expr {hypot($i2 - $i1, $q2 - $q1)}]
    if {$size == 0 || $drift > $limit * $size} {
        error [format "zero-IF segment at %.4g s drifts by %.3g of its value" $t0 \
            [expr {$size == 0 ? "inf" : $drift / $size}]]
    }
    return [list [expr {($i1 + $i2) / 2.0}] [expr {($q1 + $q2) / 2.0}]]
}

# Gain, imbalance and image rejection from the settled outputs with the RF
# tone on the LO at phases 0, 90 and 180 degrees. Each segment is {I Q}, vpin
# the pin amplitude. The 0 and 180 degree segments remove the offsets.
proc ::impaq::zeroif::analyse {segment0 segment90 segment180 vpin} {
    lassign $segment0 i0 q0
    lassign $segment90 i90 q90
    lassign $segment180 i180 q180
    set offset_i [expr {($i0 + $i180) / 2.0}]
    set offset_q [expr {($q0 + $q180) / 2.0}]

    # complex responses: channel(phase) = Re{c exp(j phase)}
    set ci_re [expr {($i0 - $i180) / 2.0}]
    set ci_im [expr {-($i90 - $offset_i)}]
    set cq_re [expr {($q0 - $q180) / 2.0}]
    set cq_im [expr {-($q90 - $offset_q)}]
    set amplitude_i [expr {hypot($ci_re, $ci_im)}]
    set amplitude_q [expr {hypot($cq_re, $cq_im)}]
    if {$amplitude_i == 0 || $amplitude_q == 0 || $vpin <= 0} {
        error "zero-IF response is zero in I or Q"
    }

    # Q leads I by 90 degrees for the wanted sideband
    set angle [expr {(atan2($cq_im, $cq_re) - atan2($ci_im, $ci_re)) * 180.0 / acos(-1)}]
    set phase_error [expr {fmod($angle - 90.0 + 540.0, 360.0) - 180.0}]
    set wanted [expr {hypot($ci_re + $cq_im, $cq_re - $ci_im) / 2.0}]
    set image [expr {hypot($ci_re - $cq_im, $ci_im + $cq_re) / 2.0}]
    if {$wanted == 0} {
        error "zero-IF wanted sideband is zero"
    }
    set irr [expr {$image == 0 ? 200.0 : [::impaq::db [expr {$wanted / $image}]]}]
    return [dict create \
        gain_db [::impaq::db [expr {$wanted / $vpin}]] \
        gain_i_db [::impaq::db [expr {$amplitude_i / $vpin}]] \
        gain_q_db [::impaq::db [expr {$amplitude_q / $vpin}]] \
        gain_error_db [::impaq::db [expr {$amplitude_q / $amplitude_i}]] \
        phase_error_deg $phase_error \
        irr_db $irr \
        offset_i $offset_i offset_q $offset_q]
}

# Gain in dB from the settled outputs of one segment, for nominal devices,
# whose Q is I turned by 90 degrees and whose outputs have no offset. I and Q
# are then the two parts of either channel's response.
proc ::impaq::zeroif::magnitude {segment vpin} {
    lassign $segment i q
    set amplitude [expr {hypot($i, $q)}]
    if {$amplitude == 0 || $vpin <= 0} {
        error "zero-IF response is zero"
    }
    return [::impaq::db [expr {$amplitude / $vpin}]]
}

# Image rejection from gain error (dB, 20 lg of the amplitude ratio) and phase
# error (degrees), by the image-rejection relation of the reference chapter.
proc ::impaq::zeroif::irr {gain_error_db phase_error_deg} {
    set a [expr {pow(10.0, $gain_error_db / 20.0)}]
    set g [expr {$phase_error_deg * acos(-1) / 180.0}]
    set above [expr {1.0 + 2.0 * $a * cos($g) + $a * $a}]
    set below [expr {1.0 - 2.0 * $a * cos($g) + $a * $a}]
    if {$below <= 0} {
        return 200.0
    }
    return [expr {10.0 * log10($above / $below)}]
}
