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
