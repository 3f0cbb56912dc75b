package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require impaq
source [file join $here rawfile.tcl]
source [file join $here cases signals.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

testConstraint ngspice [expr {![catch {exec sh -c "command -v ngspice"}]}]
set scratch [makeDirectory scratch]
set pi [expr {acos(-1)}]

# raw files

test raw-real "a binary real plot reads back column by column" -body {
    set path [file join $scratch real.raw]
    write_raw $path "Transient Analysis" {time v(a)} {{0 1e-9 2e-9} {0.5 -0.25 0.125}}
    set plot [impaq::raw::plot $path]
    list [dict get $plot names] [impaq::raw::vector $plot v(a)]
} -result {{time v(a)} {0.5 -0.25 0.125}}

test raw-complex "a complex plot gives re im pairs" -body {
    set path [file join $scratch complex.raw]
    write_raw $path "AC Analysis" {frequency v(b)} {{{1e9 0} {2e9 0}} {{0.5 -0.5} {0.25 1.0}}} complex
    impaq::raw::vector [impaq::raw::plot $path] v(b)
} -result {{0.5 -0.5} {0.25 1.0}}

test raw-ascii "an ASCII plot reads back as the binary one" -body {
    set path [file join $scratch ascii.raw]
    set channel [open $path w]
    puts -nonewline $channel "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n\t0.5\n1\t1e-9\n\t-0.25\n"
    close $channel
    impaq::raw::vector [impaq::raw::plot $path] v(a)
} -result {0.5 -0.25}

test raw-truncated "a truncated raw file fails" -body {
    set path [file join $scratch cut.raw]
    write_raw $path "Transient Analysis" {time v(a)} {{0 1e-9 2e-9} {0.5 -0.25 0.125}}
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 end-5]
    close $channel
    impaq::raw::read $path
} -returnCodes error -match glob -result {*truncated data*}

test raw-garbled "a garbled header fails" -body {
    set path [file join $scratch garbled.raw]
    set channel [open $path wb]
    puts -nonewline $channel "Title: x\nPlotname: y\n\x01\x02 noise\x7f\nNo. Points: 2\nBinary:\n"
    close $channel
    impaq::raw::read $path
} -returnCodes error -match glob -result {*unreadable header line*}

test raw-points "a point count that is not a number fails" -body {
    set path [file join $scratch count.raw]
    set channel [open $path wb]
    puts -nonewline $channel "Title: x\nPlotname: y\nFlags: real\nNo. Variables: 1\nNo. Points: two\nVariables:\n\t0\ttime\ttime\nBinary:\n"
    close $channel
    impaq::raw::read $path
} -returnCodes error -match glob -result {*No. Points is "two"*}

test raw-let "a vector made by let is found under its own name" -body {
    set path [file join $scratch let.raw]
    write_raw $path "Operating Point" {v(vdd) v(threshold) i(current)} {{1.2} {0.75} {-0.01}}
    set plot [impaq::raw::plot $path]
    list [impaq::raw::vector $plot threshold] [impaq::raw::vector $plot current]
} -result {0.75 -0.01}

test raw-missing "a missing raw file fails" -body {
    impaq::raw::read [file join $scratch none.raw]
} -returnCodes error -match glob -result {*missing*}

test raw-vector "a vector that is not in the plot fails" -body {
    set path [file join $scratch real.raw]
    impaq::raw::vector [impaq::raw::plot $path] v(z)
} -returnCodes error -match glob -result {*no vector v(z)*}

test raw-ngspice "a tone written by ngspice reads with its amplitude and phase" -constraints ngspice -body {
    set folder [makeDirectory ngspice]
    file copy -force [file join $here cases tone.sp] $folder
    exec sh -c "cd '$folder' && ngspice -b tone.sp" >/dev/null 2>@1
    set plot [impaq::raw::plot [file join $folder tone.raw]]
    set t [impaq::raw::vector $plot time]
    lassign [impaq::tone $t [impaq::raw::vector $plot v(b)] 1e6 1e-6 2] amplitude phase
    list [near $amplitude 0.125 2e-4] [near $phase -60 0.2]
} -result {1 1}

# deck parameters

test deck-number "SPICE numbers with their suffixes" -body {
    lmap text {2.44e9 1.5n 3meg 20k 25p 0.28 1e-3m} {format %.6g [impaq::deck::number $text]}
} -result {2.44e+09 1.5e-09 3e+06 20000 2.5e-11 0.28 1e-06}

test deck-number-bad "a word is not a SPICE number" -body {
    impaq::deck::number vdd
} -returnCodes error -match glob -result {*not a SPICE number*}

test deck-params "numeric params of a deck, the last one winning" -body {
    set path [file join $scratch deck.sp]
    set channel [open $path w]
    puts $channel "title\n.param f_lo=2.44e9 f_if=2meg\n.param span={1/f_lo} vdd=1.2\n.param vdd=1.08\n.end"
    close $channel
    set params [impaq::deck::params $path]
    list [dict get $params f_lo] [dict get $params f_if] [dict get $params vdd] [dict exists $params span]
} -result {2440000000.0 2000000.0 1.08 0}

test deck-param-missing "a missing parameter fails" -body {
    impaq::deck::param {f_lo 1} f_if
} -returnCodes error -match glob -result {*no numeric .param f_if*}

# tones and sidebands

set t [case_grid 1e-6 1e-10]

test tone-amplitude "tone amplitude and phase, to well within a factor of 2" -body {
    lassign [case_quadrature $t 2e6 0.3 40 0.1 0 0.05] i
    lassign [impaq::tone $t $i 2e6 0 2] amplitude phase
    list [near $amplitude 0.3 1e-6] [near $phase 40 1e-4]
} -result {1 1}

test window-rounding "a window that ends a rounding error past the trace reads to its end" -body {
    set tr [case_grid 3.5e-7 1e-10]
    set y [lrepeat [llength $tr] 0.25]
    near [impaq::mean $tr $y 3.3e-7 [expr {3.5e-7 + 1e-22}]] 0.25 1e-12
} -result 1

test window-outside "a window that ends well past the trace fails" -body {
    set tr [case_grid 3.5e-7 1e-10]
    impaq::mean $tr $tr 3.3e-7 3.6e-7
} -returnCodes error -match glob -result {*outside the trace*}

test tone-periods "a tone is read over whole periods only" -body {
    impaq::tone $t $t 2e6 0 1.5
} -returnCodes error -match glob -result {*whole number of periods*}

test sideband-leading "Q leading I puts the tone in the wanted sideband" -body {
    lassign [case_quadrature $t 2e6 0.2 10 0.2 100] i q
    lassign [impaq::sidebands $t $i $q 2e6 0 2] wanted image
    list [near $wanted 0.2 1e-6] [near $image 0 1e-6]
} -result {1 1}

test sideband-swapped "I and Q given in the other order read as the image" -body {
    lassign [case_quadrature $t 2e6 0.2 10 0.2 100] i q
    lassign [impaq::sidebands $t $q $i 2e6 0 2] wanted image
    list [near $wanted 0 1e-6] [near $image 0.2 1e-6]
} -result {1 1}

test sideband-sign "a flipped sign of Q reads as the image" -body {
    lassign [case_quadrature $t 2e6 0.2 10 0.2 -80] i q
    lassign [impaq::sidebands $t $i $q 2e6 0 2] wanted image
    list [near $wanted 0 1e-6] [near $image 0.2 1e-6]
} -result {1 1}

test sideband-imbalance "0.25 dB and 2.3 degrees give 32.15 dB from the sidebands" -body {
    set ratio [expr {pow(10, 0.25 / 20.0)}]
    lassign [case_quadrature $t 2e6 0.2 0 [expr {0.2 * $ratio}] 92.3] i q
    lassign [impaq::sidebands $t $i $q 2e6 0 2] wanted image
    near [impaq::db [expr {$wanted / $image}]] 32.15 0.05
} -result 1

test fitted-half "half an IF period reads wanted and image with a large offset taken out" -body {
    lassign [case_quadrature $t 2e6 0.2 10 0.18 95 0.5 -0.3] i q
    lassign [impaq::fitted_sidebands $t $i $q 2e6 3.3e-7 5.8e-7] wanted image
    # Q 0.18 at 95 against I 0.2 at 10: wanted |0.1 + 0.09 e^(j5deg)|, image |0.1 - 0.09 e^(-j5deg)|
    list [near $wanted 0.189820 1e-6] [near $image 0.012981 1e-6]
} -result {1 1}

test fitted-swapped "I and Q given in the other order read as the image over half a period" -body {
    lassign [case_quadrature $t 2e6 0.2 10 0.2 100 0.05 0.02] i q
    lassign [impaq::fitted_sidebands $t $q $i 2e6 1e-7 3.5e-7] wanted image
    list [near $wanted 0 1e-6] [near $image 0.2 1e-6]
} -result {1 1}

test fitted-whole "over a whole period the fit gives what the plain sidebands give" -body {
    lassign [case_quadrature $t 2e6 0.3 20 0.1 70] i q
    lassign [impaq::fitted_sidebands $t $i $q 2e6 0 5e-7] wanted image
    lassign [impaq::sidebands $t $i $q 2e6 0 1] plain_wanted plain_image
    list [near $wanted $plain_wanted 1e-9] [near $image $plain_image 1e-9]
} -result {1 1}

test fitted-short "a span under half a period is refused" -body {
    lassign [case_quadrature $t 2e6 0.2 10 0.2 100] i q
    impaq::fitted_sidebands $t $i $q 2e6 0 2e-7
} -returnCodes error -match glob -result {*at least half a period*}

test irr-relation "the image-rejection relation at 0.25 dB and 2.3 degrees" -body {
    near [impaq::zeroif::irr 0.25 2.3] 32.15 0.05
} -result 1

test irr-relation-half "10 lg of the ratio in place of 20 lg would give 29.1 dB" -body {
    expr {abs([impaq::zeroif::irr 0.25 2.3] - [impaq::zeroif::irr 0.5 2.3]) > 2.5}
} -result 1

# zero IF

set period [expr {1 / 2.44e9}]
set tz [case_grid [expr {200 * $period}] [expr {$period / 20}]]

proc zero_if_case {ci cq rotation} {
    global tz period
    set segments {}
    foreach phase {0 90 180} {
        lassign [case_zero_if $::tz $phase $ci $cq 0.02 -0.01 $rotation] i q
        lappend segments [impaq::zeroif::segment $::tz $i $q 0 $period 200]
    }
    return $segments
}

test zero-if-gain "zero-IF gain, imbalance and image rejection" -body {
    set ratio [expr {pow(10, 0.25 / 20.0)}]
    set segments [zero_if_case {0.5 30} [list [expr {0.5 * $ratio}] 122.3] 0]
    set result [impaq::zeroif::analyse {*}$segments 0.01]
    list [near [dict get $result gain_i_db] 33.979 1e-3] \
        [near [dict get $result gain_error_db] 0.25 1e-6] \
        [near [dict get $result phase_error_deg] 2.3 1e-6] \
        [near [dict get $result irr_db] 32.15 0.05] \
        [near [dict get $result offset_i] 0.02 1e-9]
} -result {1 1 1 1 1}

test zero-if-swapped "a swapped I/Q pair reads as a phase error of 180 degrees" -body {
    set segments [zero_if_case {0.5 120} {0.5 30} 0]
    set result [impaq::zeroif::analyse {*}$segments 0.01]
    list [near [expr {abs([dict get $result phase_error_deg])}] 180 1e-6] \
        [expr {[dict get $result irr_db] < -40}] [expr {[dict get $result gain_db] < 0}]
} -result {1 1 1}

test zero-if-magnitude "gain of a nominal pair from one segment, at two levels" -body {
    lassign [case_zero_if $tz 0 {0.5 30} {0.5 120} 0 0] i q
    set segment [impaq::zeroif::segment $tz $i $q 0 $period 200]
    list [near [impaq::zeroif::magnitude $segment 0.01] 33.979 1e-3] \
        [near [impaq::zeroif::magnitude $segment 0.02] 27.959 1e-3]
} -result {1 1}

test zero-if-magnitude-dead "a segment with no response gives no gain" -body {
    impaq::zeroif::magnitude {0.0 0.0} 0.01
} -returnCodes error -match glob -result {*zero*}

test zero-if-rotating "a slowly rotating zero-IF tone gives no figure" -body {
    zero_if_case {0.5 0} {0.5 90} 215e3
} -returnCodes error -match glob -result {*drifts*}

test zero-if-odd "a zero-IF segment needs an even count of periods" -body {
    impaq::zeroif::segment $tz $tz $tz 0 $period 7
} -returnCodes error -match glob -result {*even number*}

# worst-of picks, both orders

test worst-min "least of unequal values in both orders" -body {
    list [impaq::worst {3.0 -1.5 2.0} min] [impaq::worst {2.0 -1.5 3.0} min]
} -result {-1.5 -1.5}

test worst-max "greatest of unequal values in both orders" -body {
    list [impaq::worst {3.0 -1.5 2.0} max] [impaq::worst {2.0 -1.5 3.0} max]
} -result {3.0 3.0}

test worst-furthest "furthest from target keeps its sign, in both orders" -body {
    list [impaq::furthest {24.5 23.2 24.1} 24] [impaq::furthest {24.1 23.2 24.5} 24]
} -result {23.2 23.2}

test worst-empty "an empty list gives no worst value" -body {
    impaq::worst {} min
} -returnCodes error -match glob -result {*no values*}

# power, settling and start-up

test power-mean "supply power from a current into the supply's plus node" -body {
    set ts [case_grid 1e-6 1e-9]
    set current {}
    set voltage {}
    foreach time $ts {
        lappend current [expr {-0.01 - 0.002 * sin(2 * $::pi * 5e6 * $time)}]
        lappend voltage 1.2
    }
    near [impaq::power $ts $current $voltage 0 1e-6] 0.012 1e-9
} -result 1

test settle-exponential "settling to 2 % of an exponential" -body {
    set ts [case_grid 20e-6 1e-9]
    set y {}
    foreach time $ts {
        lappend y [expr {$time < 1e-6 ? 0.0 : 1e-4 * (1 - exp(-($time - 1e-6) / 0.5e-6))}]
    }
    near [impaq::settle $ts $y 1e-6 0.02] [expr {0.5e-6 * log(50)}] 2e-9
} -result 1

test ramp-end "a 100 ns ramp to 1.2 V ends at 100 ns, and a flat supply at once" -body {
    set ts [case_grid 1e-6 1e-9]
    set ramp [lmap time $ts {expr {min(1.2, 12e6 * $time)}}]
    list [near [impaq::ramp_end $ts $ramp] 99.9e-9 1.1e-9] [impaq::ramp_end $ts [lrepeat [llength $ts] 1.2]]
} -result {1 0.0}

test ramp-end-garbled "time and supply of unequal length are refused" -body {
    impaq::ramp_end {0 1e-9 2e-9} {0 1.2}
} -returnCodes error -result "time and supply vectors differ in length or are empty"

test startup-dead "a flat zero start-up trace gives no figure" -body {
    set ts [case_grid 10e-6 1e-8]
    set y [lrepeat [llength $ts] 0.0]
    impaq::started [list [lindex $y end]] {1e-4} 0.4
    impaq::settle $ts $y 1e-6 0.02
} -returnCodes error -match glob -result {*not started*}

test startup-live "a start-up within 40 % of its expected value passes the check" -body {
    impaq::started {1.3e-4 0.7e-4} {1e-4 1e-4} 0.4
} -result 1

# LO timing

test lo-crossings-cubic "a sine sampled every 5 ps crosses half its amplitude within 2 fs, both ways" -body {
    # the rise falls mid-interval; a straight line between the samples reads
    # the rise 28 fs late and the fall 17 fs early
    set omega [expr {2 * acos(-1) / $period}]
    set rise [expr {asin(0.5) / $omega}]
    set fall [expr {$period / 2 - $rise}]
    set t {}
    set y {}
    for {set k -10} {$k <= 50} {incr k} {
        set time [expr {$rise - 2.5e-12 + $k * 5e-12}]
        lappend t $time
        lappend y [expr {sin($omega * $time)}]
    }
    lassign [impaq::timing::crossings $t $y 0.5] up down
    list [lindex $up 1] [near [lindex $up 0] $rise 2e-15] [lindex $down 1] [near [lindex $down 0] $fall 2e-15]
} -result {rise 1 fall 1}

test lo-crossings-ends "a crossing in the first or last interval is read on a straight line" -body {
    list [impaq::timing::crossings {0 1 2} {0 1 4} 0.5] [impaq::timing::crossings {0 1 2} {0 3 4} 3.5]
} -result {{{0.5 rise}} {{1.5 rise}}}

test lo-crossings-garbled "vectors of unequal length are refused" -body {
    impaq::timing::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -result "time and value vectors differ in length"

test lo-figures "width, edge, gap and dead time of four hand-made phases" -body {
    set tl [case_grid [expr {6 * $period}] 0.1e-12]
    set edge [expr {25e-12 / 0.8}]
    set width [expr {0.24 * $period}]
    set gates {}
    foreach k {0 1 2 3} {
        lappend gates [case_pulses $tl $period [expr {$k * $period / 4 + 0.5 * $edge}] $width $edge 1.2]
    }
    set result [impaq::timing::lo $tl $gates 0.9 $period $period]
    # at 0.9 V each pulse is 2 x 0.15 x edge shorter than at 0.6 V
    set at_threshold [expr {$width - 0.5 * $edge}]
    set gap [expr {$period / 4 - $at_threshold}]
    list [near [dict get $result width_pct] 24 0.01] [near [dict get $result edge] 25e-12 0.01e-12] \
        [near [dict get $result gap] $gap 0.01e-12] [near [dict get $result dead] $gap 0.01e-12] \
        [near [dict get $result width_iq] 0 0.01e-12]
} -result {1 1 1 1 1}

test lo-width-iq "I less Q width at the threshold, a wider pulse in each phase in turn" -body {
    set tl [case_grid [expr {6 * $period}] 0.1e-12]
    set edge [expr {25e-12 / 0.8}]
    set results {}
    foreach wide {0 1 2 3} {
        set gates {}
        foreach k {0 1 2 3} {
            set width [expr {0.24 * $period + ($k == $wide ? 3e-12 : 0)}]
            lappend gates [case_pulses $tl $period [expr {$k * $period / 4 + 0.5 * $edge}] $width $edge 1.2]
        }
        set result [impaq::timing::lo $tl $gates 0.9 $period $period]
        lappend results [format %.2f [expr {1e12 * [dict get $result width_iq]}]]
    }
    set results
} -result {1.50 -1.50 1.50 -1.50}

test lo-width-iq-missing "a phase with no whole pulse gives no width difference" -body {
    impaq::timing::width_iq {{{0 1e-10}} {} {{0 1e-10}} {{0 1e-10}}}
} -returnCodes error -result "a phase has no whole pulse"

test lo-coupled "a gate that swings from 0.2 to 1.3 V is read against its own swing" -body {
    set tl [case_grid [expr {6 * $period}] 0.1e-12]
    set edge [expr {25e-12 / 0.8}]
    set width [expr {0.24 * $period}]
    set gates {}
    foreach k {0 1 2 3} {
        set pulses [case_pulses $tl $period [expr {$k * $period / 4 + 0.5 * $edge}] $width $edge 1.1]
        lappend gates [lmap value $pulses {expr {$value + 0.2}}]
    }
    # the threshold at the middle of the swing leaves the whole period less the widths
    set result [impaq::timing::lo $tl $gates 0.75 $period $period]
    list [near [dict get $result width_pct] 24 0.01] [near [dict get $result edge] 25e-12 0.01e-12] \
        [near [dict get $result low] 0.2 1e-9] [near [dict get $result high] 1.3 1e-9] \
        [near [dict get $result gap] [expr {$period / 4 - $width}] 0.01e-12]
} -result {1 1 1 1 1}

test lo-dead-phase "a gate that only ripples below the threshold gives no figure" -body {
    set tl [case_grid [expr {6 * $period}] 0.1e-12]
    set edge [expr {25e-12 / 0.8}]
    set gates {}
    foreach k {0 1 2 3} {
        set swing [expr {$k == 2 ? 0.01 : 1.2}]
        lappend gates [case_pulses $tl $period [expr {$k * $period / 4 + 0.5 * $edge}] [expr {0.24 * $period}] $edge $swing]
    }
    impaq::timing::lo $tl $gates 0.75 $period $period
} -returnCodes error -result "a phase has no whole pulse"

test lo-levels "the lowest low and highest high after t0, and none without samples" -body {
    list [impaq::timing::levels {0 1 2 3} {5 0.5 1.5 0.2} 1] [catch {impaq::timing::levels {0 1} {0 1} 2}]
} -result {{0.2 1.5} 1}

test lo-overlap "an overlapping phase gives a negative gap, skew in either phase" -body {
    set tl [case_grid [expr {6 * $period}] 0.1e-12]
    set edge [expr {25e-12 / 0.8}]
    set results {}
    foreach late {1 3} {
        set gates {}
        foreach k {0 1 2 3} {
            set delay [expr {$k * $period / 4 - ($k == $late ? 20e-12 : 0)}]
            lappend gates [case_pulses $tl $period $delay [expr {0.26 * $period}] $edge 1.2]
        }
        set result [impaq::timing::lo $tl $gates 0.6 $period $period]
        lappend results [expr {[dict get $result gap] < -20e-12}] [expr {[dict get $result dead] > 0}]
    }
    set results
} -result {1 1 1 1}


test lo-settling "a gate offset that ends at eight periods settles at the last phase's next pulse end" -body {
    set tl [case_grid [expr {20 * $period}] 0.1e-12]
    set edge [expr {25e-12 / 0.8}]
    set width [expr {0.24 * $period}]
    set gates {}
    foreach k {0 1 2 3} {
        set clean [case_pulses $tl $period [expr {$k * $period / 4 + 0.5 * $edge}] $width $edge 1.2]
        lappend gates [lmap time $tl value $clean {expr {$time < 8 * $period ? $value + 0.05 : $value}}]
    }
    # phase 180's first fall at half swing after the offset ends is the latest
    set expected [expr {8 * $period + $period / 2 + $width + $edge}]
    # with a loose tolerance it is phase 270's first fall, which the offset delays
    set first [expr {3 * $period / 4 + 0.5 * $edge + $width + $edge * (1 - 0.55 / 1.2)}]
    list [near [impaq::timing::settling $tl $gates 0.6 0.1e-12] $expected 0.01e-12] \
        [near [impaq::timing::settling $tl $gates 0.6 5e-12] $first 0.01e-12]
} -result {1 1}

test lo-settling-short "a record with one handover of a phase gives no settling time" -body {
    set tl [case_grid [expr {1.2 * $period}] 0.1e-12]
    set edge [expr {25e-12 / 0.8}]
    set gates {}
    foreach k {0 1 2 3} {
        lappend gates [case_pulses $tl $period [expr {$k * $period / 4 + 0.5 * $edge}] [expr {0.24 * $period}] $edge 1.2]
    }
    impaq::timing::settling $tl $gates 0.6 0.1e-12
} -returnCodes error -match glob -result "fewer than two handovers after phase *"


cleanupTests
