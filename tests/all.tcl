# Runs every test file in its own interpreter. A failing test named in
# tests/misses is listed and does not fail the run.
set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed {}
set listed {}
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        if {![regexp {Total\s+\d+} $output]} {
            puts $output
            lappend failed "[file tail $file] (did not run to the end)"
            continue
        }
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend failed "[file tail $file] (no totals)"
        continue
    }
    if {$skip > 0} {
        lappend failed "[file tail $file] ($skip skipped)"
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$name in $misses} {
            lappend listed $name
        } else {
            lappend failed $name
        }
    }
}

foreach name $listed {
    puts "listed miss: $name"
}
foreach name $misses {
    if {$name ni $listed} {
        puts "listed miss $name now passes or is gone: take it off tests/misses"
        lappend failed $name
    }
}
puts "listed misses: [llength $listed]"
puts "tcltest: $passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
