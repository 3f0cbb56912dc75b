# Writes ngspice binary raw files for the tests.
proc write_raw {path plotname names columns {flags real}} {
    set points [llength [lindex $columns 0]]
    set channel [open $path wb]
    puts -nonewline $channel "Title: test case\nDate: none\nPlotname: $plotname\nFlags: $flags\n"
    puts -nonewline $channel "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        puts -nonewline $channel "\t$index\t$name\tvoltage\n"
        incr index
    }
    puts -nonewline $channel "Binary:\n"
    for {set point 0} {$point < $points} {incr point} {
        foreach column $columns {
            puts -nonewline $channel [binary format q* [lindex $column $point]]
        }
    }
    close $channel
}
