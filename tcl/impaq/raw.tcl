namespace eval ::impaq::raw {
    namespace export read plot vector
}

# Every plot of an ngspice raw file, binary or ASCII, as a list of dicts with
# the keys title, plotname, flags, names, points and data (name -> values; a
# complex value is a {re im} pair).
proc ::impaq::raw::read {path} {
    if {![file exists $path]} {
        error "raw file $path: missing"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    set plots {}
    set offset 0
    set total [string length $bytes]
    while {$offset < $total} {
        lassign [ParsePlot $path $bytes $offset] plot offset
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw file $path: empty"
    }
    return $plots
}

proc ::impaq::raw::ParsePlot {path bytes offset} {
    set header [dict create title "" plotname "" flags real]
    set variables -1
    set points -1
    set names {}

    # header lines up to Binary: or Values:
    while 1 {
        set line [string trimright [NextLine $path $bytes offset header] "\r"]
        if {$line eq "Binary:" || $line eq "Values:"} {
            set format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path: unreadable header line \"$line\""
        }
        switch -- $key {
            Title { dict set header title $value }
            Plotname { dict set header plotname $value }
            Flags { dict set header flags [lindex $value 0] }
            "No. Variables" { set variables [Count $path $key $value] }
            "No. Points" { set points [Count $path $key $value] }
            Variables {
                if {$variables < 0} {
                    error "raw file $path: variables listed before their count"
                }
                for {set index 0} {$index < $variables} {incr index} {
                    set entry [string trim [NextLine $path $bytes offset "variable list"]]
                    if {[llength $entry] < 3 || [lindex $entry 0] ne $index} {
                        error "raw file $path: unreadable variable line \"$entry\""
                    }
                    lappend names [lindex $entry 1]
                }
            }
            Date - Command - Option - Offset - Dimensions {}
            default {
                error "raw file $path: unknown header field \"$key\""
            }
        }
    }
    if {$variables <= 0 || $points < 0 || [llength $names] != $variables} {
        error "raw file $path: header without variables or points"
    }
    set flags [dict get $header flags]
    if {$flags ni {real complex}} {
        error "raw file $path: unknown flags \"$flags\""
    }
    set width [expr {$flags eq "complex" ? 2 : 1}]

    if {$format eq "binary"} {
        set count [expr {$points * $variables * $width}]
        set length [expr {8 * $count}]
        if {$offset + $length > [string length $bytes]} {
            error "raw file $path: truncated data, $length bytes expected,\
                [expr {[string length $bytes] - $offset}] found"
        }
        binary scan $bytes @${offset}q$count values
        incr offset $length
    } else {
        lassign [AsciiValues $path $bytes $offset $points $variables $width] values offset
    }
    if {[regexp -nocase {nan|inf} $values]} {
        error "raw file $path: a value is not a finite number"
    }

    # column by column
    set data [dict create]
    set stride [expr {$variables * $width}]
    for {set column 0} {$column < $variables} {incr column} {
        set series {}
        for {set index [expr {$column * $width}]} {$index < [llength $values]} {incr index $stride} {
            if {$width == 1} {
                lappend series [lindex $values $index]
            } else {
                lappend series [lrange $values $index [expr {$index + 1}]]
            }
        }
        dict set data [lindex $names $column] $series
    }
    dict set header names $names
    dict set header points $points
    dict set header data $data
    while {$offset < [string length $bytes] && [string index $bytes $offset] in {"\n" "\r"}} {
        incr offset
    }
    return [list $header $offset]
}

# The text line at offset, which is moved past it.
proc ::impaq::raw::NextLine {path bytes offsetName what} {
    upvar 1 $offsetName offset
    set end [string first "\n" $bytes $offset]
    if {$end < 0} {
        error "raw file $path: truncated $what"
    }
    set line [string range $bytes $offset [expr {$end - 1}]]
    set offset [expr {$end + 1}]
    return $line
}

proc ::impaq::raw::Count {path key value} {
    if {![string is integer -strict $value] || $value < 0} {
        error "raw file $path: $key is \"$value\""
    }
    return $value
}

proc ::impaq::raw::AsciiValues {path bytes offset points variables width} {
    set values {}
    for {set point 0} {$point < $points} {incr point} {
        for {set column 0} {$column < $variables} {incr column} {
            set fields [string trim [NextLine $path $bytes offset "data at point $point"]]
            if {$column == 0} {
                if {[lindex $fields 0] ne $point} {
                    error "raw file $path: point $point out of order"
                }
                set fields [lrange $fields 1 end]
            }
            foreach field [split [string map {" " ""} $fields] ,] {
                if {![string is double -strict $field]} {
                    error "raw file $path: value \"$field\" is not a number"
                }
                lappend values $field
            }
        }
    }
    if {[llength $values] != $points * $variables * $width} {
        error "raw file $path: unreadable data"
    }
    return [list $values $offset]
}

# One plot by position (default the first).
proc ::impaq::raw::plot {path {index 0}} {
    set plots [read $path]
    if {$index >= [llength $plots]} {
        error "raw file $path: no plot $index"
    }
    return [lindex $plots $index]
}

# A vector by name; ngspice writes a vector made by let as v(name) or
# i(name).
proc ::impaq::raw::vector {plot name} {
    set data [dict get $plot data]
    foreach written [list v($name) i($name)] {
        if {![dict exists $data $name] && [dict exists $data $written]} {
            set name $written
        }
    }
    if {![dict exists $data $name]} {
        error "raw plot \"[dict get $plot plotname]\": no vector $name"
    }
    return [dict get $data $name]
}
