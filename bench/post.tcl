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

# Any error ends the post with a message and no figure.
proc guarded {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "post: $message"
        exit 1
    }
}

# Gain, imbalance and image rejection of one zero-IF raw file, from the last
# LO periods before each RF phase step of the deck.
proc zero_if_analysis {path params} {
    set period [expr {1.0 / [impaq::deck::param $params f_lo]}]
    set first [impaq::deck::param $params first]
    set segment [impaq::deck::param $params segment]
    set count [expr {int([impaq::deck::param $params measure])}]
    set vpin [expr {[impaq::deck::param $params rf_amp] / 2.0}]

    set plot [impaq::raw::plot $path]
    set t [impaq::raw::vector $plot time]
    set i [impaq::raw::vector $plot if_i]
    set q [impaq::raw::vector $plot if_q]
    set segments {}
    foreach end [list $first [expr {$first + $segment}] [expr {$first + 2 * $segment}]] {
        lappend segments [impaq::zeroif::segment $t $i $q [expr {$end - $count * $period}] $period $count]
    }
    return [impaq::zeroif::analyse {*}$segments $vpin]
}
