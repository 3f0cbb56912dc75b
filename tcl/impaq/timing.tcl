namespace eval ::impaq::timing {
    namespace export crossings pulses handovers width_iq levels lo settling
}

# Times at which y crosses level, as {time direction} with direction rise or
# fall. Inside the vectors each time is the root of the cubic through the two
# samples on either side, found by halving the bracket; in the first and last
# interval it is linearly interpolated. From the switch gates of lo_timing
# at tt and ss_cold sampled every 4 ps, the cubic reads the gap and the dead
# time within 0.03 ps of a run with 1 ps steps, a straight line within 0.05 ps
# (runs while designing).
proc ::impaq::timing::crossings {t y level} {
    set count [llength $t]
    if {$count != [llength $y]} {
        error "time and value vectors differ in length"
    }
    set result {}
    for {set index 1} {$index < $count} {incr index} {
        set ya [expr {[lindex $y $index-1] - $level}]
        set yb [expr {[lindex $y $index] - $level}]
        if {($ya < 0 && $yb >= 0) || ($ya >= 0 && $yb < 0)} {
            set ta [lindex $t $index-1]
            set tb [lindex $t $index]
            if {$index >= 2 && $index + 1 < $count} {
                set time [Root [lrange $t $index-2 $index+1] \
                    [lmap value [lrange $y $index-2 $index+1] {expr {$value - $level}}]]
            } else {
                set time [expr {$ta + ($tb - $ta) * $ya / ($ya - $yb)}]
            }
            lappend result [list $time [expr {$yb >= 0 ? "rise" : "fall"}]]
        }
    }
    return $result
}

# The root between the middle two of four points of the cubic through them,
# whose values there differ in sign: sixty halvings leave the bracket below
# a millionth of a femtosecond for any simulator step.
proc ::impaq::timing::Root {xs ys} {
    set low [lindex $xs 1]
    set high [lindex $xs 2]
    set at_low [lindex $ys 1]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set value 0.0
        for {set j 0} {$j < 4} {incr j} {
            set term [lindex $ys $j]
            for {set m 0} {$m < 4} {incr m} {
                if {$m != $j} {
                    set term [expr {$term * ($middle - [lindex $xs $m]) / ([lindex $xs $j] - [lindex $xs $m])}]
                }
            }
            set value [expr {$value + $term}]
        }
        if {($value < 0) == ($at_low < 0)} {
            set low $middle
            set at_low $value
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Whole pulses above level that start at or after t0, as {start end}.
proc ::impaq::timing::pulses {t y level t0} {
    set result {}
    set start ""
    foreach crossing [crossings $t $y $level] {
        lassign $crossing time direction
        if {$time < $t0} {
            continue
        }
        if {$direction eq "rise"} {
            set start $time
        } elseif {$start ne ""} {
            lappend result [list $start $time]
            set start ""
        }
    }
    return $result
}

# Gaps between the end of each pulse of one phase and the start of the next
# phase's following pulse. A negative gap is an overlap.
proc ::impaq::timing::handovers {pulse_lists} {
    set gaps {}
    foreach record [Handovers $pulse_lists] {
        foreach handover $record {
            lappend gaps [lindex $handover 1]
        }
    }
    if {[llength $gaps] == 0} {
        error "no handover between phases found"
    }
    return $gaps
}

# For each phase, its handovers to the next phase as {end gap}, end being
# the time the phase's pulse ends.
proc ::impaq::timing::Handovers {pulse_lists} {
    set phases [llength $pulse_lists]
    set records {}
    for {set phase 0} {$phase < $phases} {incr phase} {
        set next [lindex $pulse_lists [expr {($phase + 1) % $phases}]]
        set record {}
        foreach pulse [lindex $pulse_lists $phase] {
            set end [lindex $pulse 1]
            set middle [expr {([lindex $pulse 0] + $end) / 2.0}]
            foreach candidate $next {
                if {([lindex $candidate 0] + [lindex $candidate 1]) / 2.0 > $middle} {
                    lappend record [list $end [expr {[lindex $candidate 0] - $end}]]
                    break
                }
            }
        }
        lappend records $record
    }
    return $records
}

# Mean width of the I pulses (phases 0 and 180) less that of the Q pulses (90
# and 270), from each phase's list of pulses.
proc ::impaq::timing::width_iq {pulse_lists} {
    if {[llength $pulse_lists] != 4} {
        error "four phases expected, [llength $pulse_lists] given"
    }
    set means {}
    foreach pulses $pulse_lists {
        if {[llength $pulses] == 0} {
            error "a phase has no whole pulse"
        }
        set sum 0.0
        foreach pulse $pulses {
            set sum [expr {$sum + [lindex $pulse 1] - [lindex $pulse 0]}]
        }
        lappend means [expr {$sum / [llength $pulses]}]
    }
    lassign $means width_0 width_90 width_180 width_270
    expr {($width_0 + $width_180 - $width_90 - $width_270) / 2.0}
}

# Least and greatest value of y from t0 on.
proc ::impaq::timing::levels {t y t0} {
    set low ""
    set high ""
    foreach time $t value $y {
        if {$time < $t0} {
            continue
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "no sample after [format %g $t0] s"
    }
    return [list $low $high]
}

# LO figures of the four switch gates (in phase order) from t0, each gate read
# against its own swing from t0 on, since a coupled gate does not swing from
# rail to rail: widths at the middle of the swing in percent of the period
# (the one furthest from target), edge time from 10 to 90 % of the swing (the
# slowest), the greatest low and least high level, the least gap and the
# longest dead time at the switch threshold, and the I less Q width there, in
# seconds.
proc ::impaq::timing::lo {t gates threshold period t0 {target 24.0}} {
    if {[llength $gates] != 4} {
        error "four gates expected, [llength $gates] given"
    }
    set widths {}
    set edges {}
    set lows {}
    set highs {}
    set at_threshold {}
    foreach gate $gates {
        lassign [levels $t $gate $t0] low high
        lappend lows $low
        lappend highs $high
        set swing [expr {$high - $low}]
        set middle [pulses $t $gate [expr {$low + $swing / 2.0}] $t0]
        if {[llength $middle] < 2} {
            error "fewer than two whole pulses at a switch gate"
        }
        foreach pulse $middle {
            lappend widths [expr {100.0 * ([lindex $pulse 1] - [lindex $pulse 0]) / $period}]
        }
        set starts [crossings $t $gate [expr {$low + 0.1 * $swing}]]
        set ends [crossings $t $gate [expr {$low + 0.9 * $swing}]]
        foreach crossing $starts {
            lassign $crossing time direction
            if {$time < $t0 || $direction ne "rise"} {
                continue
            }
            foreach other $ends {
                if {[lindex $other 1] eq "rise" && [lindex $other 0] > $time} {
                    lappend edges [expr {[lindex $other 0] - $time}]
                    break
                }
            }
        }
        lappend at_threshold [pulses $t $gate $threshold $t0]
    }
    if {[llength $edges] == 0} {
        error "no whole rising edge at a switch gate"
    }
    set gaps [handovers $at_threshold]
    return [dict create \
        width_pct [::impaq::furthest $widths $target] \
        edge [::impaq::worst $edges max] \
        low [::impaq::worst $lows max] \
        high [::impaq::worst $highs min] \
        gap [::impaq::worst $gaps min] \
        dead [::impaq::worst $gaps max] \
        width_iq [width_iq $at_threshold]]
}

# Time from which every handover's gap at the threshold stays within
# tolerance of its own last value, the first pulse end of each phase after
# its last gap outside. The four gates are in phase order and the record
# should run well past the settling, since its last gaps are taken as final.
proc ::impaq::timing::settling {t gates threshold tolerance} {
    if {[llength $gates] != 4} {
        error "four gates expected, [llength $gates] given"
    }
    set pulse_lists [lmap gate $gates {pulses $t $gate $threshold [lindex $t 0]}]
    set settled [lindex $t 0]
    set phase 0
    foreach record [Handovers $pulse_lists] {
        if {[llength $record] < 2} {
            error "fewer than two handovers after phase [expr {90 * $phase}]"
        }
        set final [lindex $record end 1]
        set from [lindex $record 0 0]
        for {set index 0} {$index < [llength $record] - 1} {incr index} {
            if {abs([lindex $record $index 1] - $final) > $tolerance} {
                set from [lindex $record [expr {$index + 1}] 0]
            }
        }
        if {$from > $settled} {
            set settled $from
        }
        incr phase
    }
    return $settled
}
