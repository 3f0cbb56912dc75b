# Reads what signoff sim printed for the two_tone bench at two tone levels
# per corner, and prints the intercepts and how fast the products rise.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require impaq

lassign $argv path
if {$path eq ""} {
    puts stderr "usage: tclsh bench/two_tone_slope.tcl SIGNOFF_LOG"
    exit 2
}
set channel [open $path]
set text [read $channel]
close $channel

# corner -> level -> figures
set runs [dict create]
set failures {}
foreach line [split $text \n] {
    if {![regexp {^two_tone (\S+) (.*?): (.*)$} $line -> corner tags rest]} {
        continue
    }
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline {(\w+)=(-?[0-9.eE+-]+)} $rest] {
        dict set figures $name $value
    }
    if {![dict exists $figures iip3_dbm]} {
        lappend failures "$corner $tags: [string trim $rest]"
        continue
    }
    if {![regexp {p_tone=(-?[0-9.]+)} $tags -> level]} {
        lappend failures "$corner $tags: no tone level"
        continue
    }
    dict set runs $corner $level $figures
}
if {[dict size $runs] == 0} {
    lappend failures "no two_tone run in $path"
}

# the products must rise close to 3 dB per dB, or the levels sit outside the
# region where an intercept can be read off
dict for {corner levels} $runs {
    set powers [lsort -real [dict keys $levels]]
    if {[llength $powers] != 2} {
        lappend failures "$corner: [llength $powers] tone levels, not two"
        continue
    }
    lassign $powers low high
    foreach power $powers {
        set figures [dict get $levels $power]
        puts [format "%s at %g dBm per tone: iip3 %.2f dBm (lower product %.2f, upper %.2f)" \
            $corner $power [dict get $figures iip3_dbm] [dict get $figures iip3_low_dbm] [dict get $figures iip3_high_dbm]]
    }
    foreach product {low high} {
        set slope [impaq::twotone::slope $low [dict get $levels $low product_${product}_uv] \
            $high [dict get $levels $high product_${product}_uv]]
        puts [format "%s: %s product rises %.2f dB per dB from %g to %g dBm" $corner \
            [dict get {low lower high upper} $product] $slope $low $high]
        if {$slope < 2.5 || $slope > 3.5} {
            lappend failures [format "%s: %s product slope %.2f dB per dB, outside 2.5 to 3.5" \
                $corner [dict get {low lower high upper} $product] $slope]
        }
    }
}

foreach failure $failures {
    puts stderr "two-tone: $failure"
}
exit [expr {[llength $failures] > 0}]
