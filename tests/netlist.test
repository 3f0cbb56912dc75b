package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE lines with continuations joined, comments and the control block dropped
proc spice_lines {text} {
    set lines {}
    set control 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match -nocase .control* $line]} {
            set control 1
        }
        if {$control} {
            if {[string match -nocase .endc* $line]} {
                set control 0
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# the cell of each subcircuit instance on one of the nets, in the lines given
proc cells_on {lines nets} {
    set cells {}
    foreach line $lines {
        if {![string match -nocase x* $line]} {
            continue
        }
        set words [lmap word [lrange $line 1 end] {expr {[string first = $word] < 0 ? $word : [continue]}}]
        set cell [lindex $words end]
        foreach net [lrange $words 0 end-1] {
            if {$net in $nets} {
                lappend cells $cell
                break
            }
        }
    }
    return [lsort $cells]
}

# the body of one subcircuit
proc subckt_lines {lines name} {
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "no subcircuit $name"
    }
    set end [lsearch -start $start -regexp $lines {(?i)^\.ends}]
    return [lrange $lines $start+1 $end-1]
}

# cells that hang on the bias's replica loop nets but not on the stability
# bench's copy of them
proc missing_loads {bias_text deck_text} {
    set bias [subckt_lines [spice_lines $bias_text] bias]
    set deck [spice_lines $deck_text]
    set missing {}
    foreach {net copies} {pb replica_pb sense replica_sense gate {replica_out replica_gate}} {
        set copied [cells_on $deck $copies]
        foreach cell [cells_on $bias [list $net]] {
            set index [lsearch -exact $copied $cell]
            if {$index < 0} {
                lappend missing "$net $cell"
            } else {
                set copied [lreplace $copied $index $index]
            }
        }
    }
    return $missing
}

set bias_text [read_text [file join $root spice bias.spice]]
set deck_text [read_text [file join $root bench stability.sp]]

test stability-replica-loads "the stability bench's replica loop carries every cell that the bias hangs on pb, sense and gate" -body {
    missing_loads $bias_text $deck_text
} -result {}

test stability-replica-extra "a cell added on pb in the bias and not in the copy is found" -body {
    set extra [string map {".ends bias\n" "xextra out pb vdd vdd sg13_lv_pmos w=1u l=1u\n.ends bias\n"} $bias_text]
    missing_loads $extra $deck_text
} -result {{pb sg13_lv_pmos}}

test stability-replica-twice "a second bias_lo on pb needs a second one in the copy" -body {
    set extra [string map {".ends bias\n" "xlo2 a a b c pb d vdd vss bias_lo\n.ends bias\n"} $bias_text]
    missing_loads $extra $deck_text
} -result {{pb bias_lo}}

# pb carries the bleed, the lo bias generator and the held level, sense and
# gate each the amplifier and the bleed
test stability-replica-none "a deck without the copy misses every cell" -body {
    llength [missing_loads $bias_text "title\n.end\n"]
} -result 7

test subckt-missing "a netlist without the bias subcircuit fails" -body {
    missing_loads ".subckt other a b\n.ends other\n" $deck_text
} -returnCodes error -result "no subcircuit bias"

cleanupTests
