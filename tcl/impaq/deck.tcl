namespace eval ::impaq::deck {
    namespace export params number
}

# A SPICE number with its scale suffix (1.5n, 2.44e9, 3meg).
proc ::impaq::deck::number {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "\"$text\" is not a SPICE number"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $suffix]
    return [expr {$mantissa * $scale}]
}

# Plain numeric .param values of a deck, the last definition winning.
proc ::impaq::deck::params {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            continue
        }
        foreach {-> name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^\s{}=]+)(?=\s|$)} $body] {
            if {![catch {number $value} parsed]} {
                dict set result [string tolower $name] $parsed
            }
        }
    }
    return $result
}

# One parameter, which must be there.
proc ::impaq::deck::param {params name} {
    if {![dict exists $params $name]} {
        error "the deck has no numeric .param $name"
    }
    return [dict get $params $name]
}
