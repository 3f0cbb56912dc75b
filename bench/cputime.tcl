# signoff's report holds wall times only, so the CPU time of each ngspice run
# under build/ is read from /proc while the runs go on. It polls once a
# second, so a run shorter than that may be missed or read low.

lassign $argv output stopfile
if {$output eq "" || $stopfile eq ""} {
    puts stderr "usage: tclsh bench/cputime.tcl OUTPUT STOPFILE"
    exit 2
}
set root [file normalize build]
set ticks [exec getconf CLK_TCK]

# pid -> {folder seconds}
set runs [dict create]

proc poll {} {
    global runs root ticks
    foreach folder [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        set pid [file tail $folder]
        if {[catch {
            set channel [open $folder/stat]
            set stat [read $channel]
            close $channel
            set cwd [file readlink $folder/cwd]
        }]} {
            continue
        }
        set open [string first ( $stat]
        set close [string last ) $stat]
        if {[string range $stat $open+1 $close-1] ne "ngspice"} {
            continue
        }
        if {[string first $root/ $cwd/] != 0} {
            continue
        }
        set fields [string range $stat $close+2 end]
        set seconds [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]
        dict set runs $pid [list [string range $cwd [string length $root]+1 end] $seconds]
    }
}

while {![file exists $stopfile]} {
    poll
    after 1000
}
poll

# one line a run, then totals
set total 0.0
set longest {"" 0.0}
set lines {}
foreach {pid run} $runs {
    lassign $run folder seconds
    lappend lines [format "%8.1f  %s" $seconds $folder]
    set total [expr {$total + $seconds}]
    if {$seconds > [lindex $longest 1]} {
        set longest $run
    }
}
set channel [open $output w]
puts $channel [join [lsort -dictionary -index 1 $lines] \n]
puts $channel [format "%8.1f  all %d ngspice runs, in CPU seconds" $total [dict size $runs]]
puts $channel [format "%8.1f  longest: %s" [lindex $longest 1] [lindex $longest 0]]
close $channel
