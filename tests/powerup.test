package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here rawfile.tcl]
source [file join $here cases signals.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set scratch [makeDirectory scratch_power_up]

# a 100 ns ramp to 1.2 V, then each level a final value plus a decaying step
# {final step tau}, from the end of the ramp
proc case_levels {t levels} {
    set columns [list [lmap time $t {expr {$time < 100e-9 ? 12e6 * $time : 1.2}}]]
    foreach level $levels {
        lassign $level final step tau
        lappend columns [lmap time $t {
            expr {$time < 100e-9 ? 0.0 : $final + $step * exp(-($time - 100e-9) / $tau)}
        }]
    }
    return $columns
}

proc run_post {name t levels} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_raw [file join $folder power_up.raw] "Transient Analysis" \
        {time vdd lo_bias lo_level rf_rest gate_0 gate_90 gate_180 gate_270} \
        [concat [list $t] [case_levels $t $levels]]
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec [info nameofexecutable] [file join $::root bench power_up.tcl] 2>@1} output]
    set figures [dict create]
    foreach {-> figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $figure $value
    }
    return [list $failed $figures $output]
}

# lo_bias 0.45 V with 50 mV left at a time constant of 1 us comes within 2 %
# (9 mV) after ln(50/9) us = 1.715 us. lo_level 0.22 V with 50 mV left at
# 1.5 us comes within 4.4 mV after 1.5 ln(50/4.4) = 3.645 us. gate_180 has
# 2 us and comes within 4.4 mV after 2 ln(50/4.4) = 4.861 us
set t [case_grid 20e-6 10e-9]
set bias {0.45 0.05 1e-6}
set level {0.22 0.05 1.5e-6}
set rest {0.336 0.0 1e-6}

test power-up-known "settling of each level on hand-made exponentials" -body {
    lassign [run_post known $t [list $bias $level $rest $level $level {0.22 0.05 2e-6} $level]] failed figures
    list $failed [near [dict get $figures lo_bias_settle_us] 1.715 0.011] \
        [near [dict get $figures lo_level_settle_us] 3.645 0.011] \
        [dict get $figures rf_rest_settle_us] \
        [near [dict get $figures gates_settle_us] 4.861 0.011]
} -result {0 1 1 0 1}

test power-up-slowest-gate "the gates' figure is the slowest gate, first or last" -body {
    lassign [run_post first $t [list $bias $level $rest {0.22 0.05 2e-6} $level $level $level]] -> first
    lassign [run_post last $t [list $bias $level $rest $level $level $level {0.22 0.05 2e-6}]] -> last
    list [near [dict get $first gates_settle_us] 4.861 0.011] [near [dict get $last gates_settle_us] 4.861 0.011]
} -result {1 1}

test power-up-dead "a bias that never started gives no figure" -body {
    set zero {0.0 0.0 1e-6}
    lassign [run_post dead $t [list $zero $zero $zero $zero $zero $zero $zero]] failed figures output
    list $failed [dict size $figures] [string match {*lo_bias ends at*} $output]
} -result {1 0 1}

test power-up-short "a level still moving in the second half of the record gives no figure" -body {
    lassign [run_post short $t [list $bias {0.22 0.05 5e-6} $rest $level $level $level $level]] failed figures output
    list $failed [dict size $figures] [string match {*past half of the record*} $output]
} -result {1 0 1}

test power-up-missing "a missing raw file gives no figure" -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    catch {exec [info nameofexecutable] [file join $root bench power_up.tcl] 2>@1}
} -result 1

cleanupTests
