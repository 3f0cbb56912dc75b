namespace eval ::impaq::twotone {
    namespace export common products record intercepts intercept slope
}

# Greatest common frequency of the tones. Each is taken in whole millihertz,
# so tones that share no such step give a record too long to simulate and
# fail the record check rather than pass with a rounded period.
proc ::impaq::twotone::common {f_one f_two} {
    set steps {}
    foreach f [list $f_one $f_two] {
        if {$f <= 0} {
            error "a tone at $f Hz"
        }
        set step [expr {entier(round($f * 1e3))}]
        if {abs($step - $f * 1e3) > 1e-6 * $f * 1e3} {
            error "tone $f Hz is not a whole number of millihertz"
        }
        lappend steps $step
    }
    lassign $steps a b
    while {$b != 0} {
        set r [expr {$a % $b}]
        set a $b
        set b $r
    }
    return [expr {$a / 1e3}]
}

# The two third-order products, lower first.
proc ::impaq::twotone::products {f_one f_two} {
    set low [expr {min(2.0 * $f_one - $f_two, 2.0 * $f_two - $f_one)}]
    set high [expr {max(2.0 * $f_one - $f_two, 2.0 * $f_two - $f_one)}]
    if {$low <= 0} {
        error "the product 2 f_one - f_two lies at $low Hz, not above the LO"
    }
    return [list $low $high]
}

# Wanted-sideband amplitudes of I + jQ at the tones and the products, as a
# dict with the keys one, two, low and high. The record runs from t0 to the
# trace's end and must hold whole periods of the tones' common frequency,
# because only then do the four lines not leak into each other.
proc ::impaq::twotone::record {t i q f_one f_two t0} {
    set common [common $f_one $f_two]
    set span [expr {[lindex $t end] - $t0}]
    set periods [expr {$span * $common}]
    if {$periods < 1.0 - 1e-6 || abs($periods - round($periods)) > 1e-6} {
        error [format "the record holds %.6g periods of the common frequency %g Hz, not a whole number" \
            $periods $common]
    }
    lassign [products $f_one $f_two] low high
    set result [dict create]
    foreach name {one two low high} f [list $f_one $f_two $low $high] {
        set cycles [expr {round($f * $span)}]
        dict set result $name [lindex [::impaq::sidebands $t $i $q $f $t0 $cycles] 0]
    }
    return $result
}

# Input-referred intercepts in dBm, one for each product in the order given,
# from the power per tone at the input and the output amplitudes. Each
# product is set against the mean power of the two tones.
proc ::impaq::twotone::intercepts {power tones products} {
    if {[llength $tones] != 2 || [llength $products] == 0} {
        error "two tones and at least one product are needed"
    }
    foreach value [concat $tones $products] {
        if {$value <= 0} {
            error "no intercept from an amplitude of $value"
        }
    }
    lassign $tones one two
    set tone_db [expr {10.0 * log10(($one ** 2 + $two ** 2) / 2.0)}]
    set result {}
    foreach product $products {
        lappend result [expr {$power + ($tone_db - [::impaq::db $product]) / 2.0}]
    }
    return $result
}

# The worse intercept, from the larger product.
proc ::impaq::twotone::intercept {power tones products} {
    return [::impaq::worst [intercepts $power $tones $products] min]
}

# dB of a product per dB of input between two levels.
proc ::impaq::twotone::slope {power_one product_one power_two product_two} {
    if {$power_one == $power_two} {
        error "a slope needs two input levels"
    }
    return [expr {([::impaq::db $product_two] - [::impaq::db $product_one]) / ($power_two - $power_one)}]
}
