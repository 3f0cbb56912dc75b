package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

testConstraint make [expr {![catch {exec sh -c "command -v make"}]}]

# Line numbers of the first recipe line that draws the core and of the first
# simulation, in the commands that make would run for a target.
proc draw_then_simulate {target} {
    set lines [split [exec make --no-print-directory -n -C $::root $target] \n]
    set draw [lsearch -regexp $lines {magic .*layout/core\.tcl}]
    set simulate [lsearch -regexp $lines {signoff sim }]
    if {$simulate < 0} {
        error "make $target runs no simulation"
    }
    expr {$draw >= 0 && $draw < $simulate}
}

# a fresh clone has no build folder, so each target that simulates the core
# must draw and extract it first

test make-first "the first target draws the core before the chain" -constraints make -body {
    draw_then_simulate all
} -result 1

test make-bench "one bench draws the core before it runs" -constraints make -body {
    draw_then_simulate bench
} -result 1

test make-records "the records outside CI draw the core first" -constraints make -body {
    list [draw_then_simulate mismatch] [draw_then_simulate crossings] [draw_then_simulate wakeup] \
        [draw_then_simulate two-tone]
} -result {1 1 1 1}

test make-unknown "a target with no simulation is refused by the check" -constraints make -body {
    draw_then_simulate lock
} -returnCodes error -result "make lock runs no simulation"

cleanupTests
