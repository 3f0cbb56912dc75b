# Shared start of the benches' post scripts.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require impaq

proc run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc deck_params {} {
    set decks [glob -nocomplain -directory [run_folder] *.sp]
    if {[llength $decks] != 1} {
        error "expected one deck in [run_folder], found [llength $decks]"
    }
    return [impaq::deck::params [lindex $decks 0]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A deck without its title line and .end, for a command bench to wrap.
proc deck_body {path} {
    set lines [lrange [split [string trimright [read_file $path]] \n] 1 end]
    if {[string tolower [string trim [lindex $lines end]]] eq ".end"} {
        set lines [lrange $lines 0 end-1]
    }
    return [join $lines \n]
}

# Runs ngspice on run.sp in a folder of a command bench. A run whose log
# shows an error, or that ran at another temperature, gives no figure.
proc simulate {folder temperature} {
    set log [file join $folder run.log]
    set failed [catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder} message]
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|unable to open|undefined parameter} $line]} {
            error "ngspice in $folder: [string trim $line]"
        }
    }
    if {$failed} {
        error "ngspice in $folder: $message"
    }
    set temperatures [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {[llength $temperatures] == 0} {
        error "ngspice in $folder ran no analysis"
    }
    foreach {-> value} $temperatures {
        if {abs($value - $temperature) > 0.01} {
            error "ngspice in $folder ran at $value C, not $temperature C"
        }
    }
}

# Any error ends the post with a message and no figure.
proc guarded {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "post: $message"
        exit 1
    }
}

# Start times of the measuring windows, the last LO periods before each RF
# phase step of a zero-IF deck.
proc zero_if_windows {params {segments 3}} {
    set period [expr {1.0 / [impaq::deck::param $params f_lo]}]
    set first [impaq::deck::param $params first]
    set segment [expr {$segments > 1 ? [impaq::deck::param $params segment] : 0.0}]
    set count [expr {int([impaq::deck::param $params measure])}]
    set starts {}
    for {set index 0} {$index < $segments} {incr index} {
        lappend starts [expr {$first + $index * $segment - $count * $period}]
    }
    return $starts
}

# Settled {I Q} of each segment of one zero-IF raw file.
proc zero_if_segments {path params {segments 3}} {
    set period [expr {1.0 / [impaq::deck::param $params f_lo]}]
    set count [expr {int([impaq::deck::param $params measure])}]
    set plot [impaq::raw::plot $path]
    set t [impaq::raw::vector $plot time]
    set i [impaq::raw::vector $plot if_i]
    set q [impaq::raw::vector $plot if_q]
    set result {}
    foreach start [zero_if_windows $params $segments] {
        lappend result [impaq::zeroif::segment $t $i $q $start $period $count]
    }
    return $result
}

# Gain, imbalance and image rejection of one zero-IF raw file.
proc zero_if_analysis {path params} {
    set vpin [expr {[impaq::deck::param $params rf_amp] / 2.0}]
    return [impaq::zeroif::analyse {*}[zero_if_segments $path $params] $vpin]
}
