package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require impaq
source [file join $here rawfile.tcl]
source [file join $here cases signals.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set scratch [makeDirectory scratch]

# I and Q of two wanted tones of amplitude a through y = a1 x + a3 x^3 on
# each channel, with extra wanted lines {frequency amplitude} added after it
proc case_two_tone {t f_one f_two a a1 a3 {extra {}}} {
    set pi [expr {acos(-1)}]
    set i {}
    set q {}
    foreach time $t {
        set one [expr {2.0 * $pi * $f_one * $time}]
        set two [expr {2.0 * $pi * $f_two * $time}]
        set x [expr {$a * (cos($one) + cos($two))}]
        set y [expr {-$a * (sin($one) + sin($two))}]
        set x_out [expr {$a1 * $x + $a3 * $x ** 3}]
        set y_out [expr {$a1 * $y + $a3 * $y ** 3}]
        foreach {f amplitude} $extra {
            set phase [expr {2.0 * $pi * $f * $time}]
            set x_out [expr {$x_out + $amplitude * cos($phase)}]
            set y_out [expr {$y_out - $amplitude * sin($phase)}]
        }
        lappend i $x_out
        lappend q $y_out
    }
    return [list $i $q]
}

# a deck and raw file as the bench leaves them
proc case_run {folder t i q settle} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "two tones\n.param f_lo=2.44e9 f_one=2e6 f_two=2.5e6 p_tone=-40 settle=$settle\n.param vdd=1.08\n.end"
    close $channel
    write_raw [file join $folder two_tone.raw] "Transient Analysis" {time if_i if_q} [list $t $i $q]
}

proc post {folder} {
    set script [file join $::root bench two_tone.tcl]
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec [info nameofexecutable] $script 2>@1} output]
    return [list $failed $output]
}

proc figures {output} {
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# a1 = 10 and a3 = -2 at a = 10 mV give tones 0.1 - 9/4 * 2e-6 = 0.0999955
# and both products 3/4 * 2e-6 = 1.5e-6, so at -40 dBm per tone
# iip3 = -40 + 10 lg(0.0999955 / 1.5e-6) = 8.23889 dBm. the 0.25 ns grid
# reads the tones about 1e-7 low, since the trace is linear between samples
set t [case_grid 2e-6 2.5e-10]
lassign [case_two_tone $t 2e6 2.5e6 0.01 10.0 -2.0] cubic_i cubic_q

# frequencies

test common-pair "the common frequency of the recorded pair and the short pair" -body {
    list [impaq::twotone::common 2e6 2.2e6] [impaq::twotone::common 2e6 2.5e6] [impaq::twotone::common 2.5e6 2e6]
} -result {200000.0 500000.0 500000.0}

test products-order "the products come lower first whichever tone is named first" -body {
    list [impaq::twotone::products 2e6 2.2e6] [impaq::twotone::products 2.5e6 2e6]
} -result {{1800000.0 2400000.0} {1500000.0 3000000.0}}

test products-below "a product at or below the LO is refused" -body {
    impaq::twotone::products 2e6 4e6
} -returnCodes error -match glob -result {*not above the LO*}

# levels and intercepts

test record-cubic "tones and products of a known cubic" -body {
    set lines [impaq::twotone::record $t $cubic_i $cubic_q 2e6 2.5e6 0]
    list [near [dict get $lines one] 0.0999955 2e-7] [near [dict get $lines two] 0.0999955 2e-7] \
        [near [dict get $lines low] 1.5e-6 1e-10] [near [dict get $lines high] 1.5e-6 1e-10]
} -result {1 1 1 1}

test intercept-cubic "the intercept of the known cubic, 8.2389 dBm" -body {
    set lines [impaq::twotone::record $t $cubic_i $cubic_q 2e6 2.5e6 0]
    set tones [list [dict get $lines one] [dict get $lines two]]
    set products [list [dict get $lines low] [dict get $lines high]]
    near [impaq::twotone::intercept -40 $tones $products] 8.23889 0.005
} -result 1

test intercept-swapped "I and Q in the other order leave no wanted product" -body {
    set lines [impaq::twotone::record $t $cubic_q $cubic_i 2e6 2.5e6 0]
    list [near [dict get $lines one] 0 1e-9] [near [dict get $lines low] 0 1e-12]
} -result {1 1}

test intercept-larger-high "a larger upper product sets the intercept" -body {
    # 1.5e-6 more at 3 MHz in phase with the cubic's: 3e-6 there, so -40 + 10 lg(0.0999955 / 3e-6) = 5.22859
    lassign [case_two_tone $t 2e6 2.5e6 0.01 10.0 -2.0 {3e6 -1.5e-6}] i q
    set lines [impaq::twotone::record $t $i $q 2e6 2.5e6 0]
    set tones [list [dict get $lines one] [dict get $lines two]]
    set products [list [dict get $lines low] [dict get $lines high]]
    lassign [impaq::twotone::intercepts -40 $tones $products] low high
    list [near $low 8.23889 0.005] [near $high 5.22859 0.005] \
        [near [impaq::twotone::intercept -40 $tones $products] 5.22859 0.005]
} -result {1 1 1}

test intercept-larger-low "a larger lower product sets the intercept" -body {
    lassign [case_two_tone $t 2e6 2.5e6 0.01 10.0 -2.0 {1.5e6 -1.5e-6}] i q
    set lines [impaq::twotone::record $t $i $q 2e6 2.5e6 0]
    set tones [list [dict get $lines one] [dict get $lines two]]
    set products [list [dict get $lines low] [dict get $lines high]]
    lassign [impaq::twotone::intercepts -40 $tones $products] low high
    list [near $low 5.22859 0.005] [near $high 8.23889 0.005] \
        [near [impaq::twotone::intercept -40 $tones $products] 5.22859 0.005]
} -result {1 1 1}

test intercept-level "a factor of 2 in a product moves the intercept by 3.01 dB, not 6.02" -body {
    set one [impaq::twotone::intercept -40 {0.1 0.1} {1e-6 1e-6}]
    set two [impaq::twotone::intercept -40 {0.1 0.1} {2e-6 2e-6}]
    list [near [expr {$one - $two}] 3.0103 1e-4] [near $one 10.0 1e-9]
} -result {1 1}

test intercept-unequal "unequal tones are taken at their mean power" -body {
    # mean power of 0.1 and 0.05 is 0.00625 = (0.0790569)^2
    near [impaq::twotone::intercept -34 {0.1 0.05} {1e-5 1e-5}] [expr {-34 + 10.0 * log10(0.0790569 / 1e-5)}] 1e-4
} -result 1

test intercept-zero "a product of zero gives no intercept" -body {
    impaq::twotone::intercept -40 {0.1 0.1} {0 1e-6}
} -returnCodes error -match glob -result {*amplitude of 0*}

test slope-cubic "a product 18 dB up for 6 dB more input rises 3 dB per dB" -body {
    near [impaq::twotone::slope -40 1e-6 -34 [expr {1e-6 * pow(10, 18 / 20.0)}]] 3.0 1e-9
} -result 1

# records

test record-part "a record that is not a whole period of the common frequency fails" -body {
    set short [case_grid 1.9e-6 2.5e-10]
    lassign [case_two_tone $short 2e6 2.5e6 0.01 10.0 -2.0] i q
    impaq::twotone::record $short $i $q 2e6 2.5e6 0
} -returnCodes error -match glob -result {*not a whole number*}

test record-pair "a 2 us record of the 2.0 and 2.2 MHz pair fails" -body {
    impaq::twotone::record $t $cubic_i $cubic_q 2e6 2.2e6 0
} -returnCodes error -match glob -result {*0.4 periods*}

test record-settle "the record runs from the settling time to the end" -body {
    set long [case_grid 2.25e-6 2.5e-10]
    lassign [case_two_tone $long 2e6 2.5e6 0.01 10.0 -2.0] i q
    list [catch {impaq::twotone::record $long $i $q 2e6 2.5e6 0}] \
        [near [dict get [impaq::twotone::record $long $i $q 2e6 2.5e6 0.25e-6] low] 1.5e-6 1e-10]
} -result {1 1}

# the bench's post

test post-cubic "the post prints the known cubic's intercept" -body {
    set long [case_grid 2.25e-6 2.5e-10]
    lassign [case_two_tone $long 2e6 2.5e6 0.01 10.0 -2.0] i q
    set folder [file join $scratch cubic]
    case_run $folder $long $i $q 250n
    lassign [post $folder] failed output
    set values [figures $output]
    list $failed [near [dict get $values iip3_dbm] 8.23889 0.005] [near [dict get $values tone_one_mv] 99.9955 2e-4] \
        [near [dict get $values product_low_uv] 1.5 1e-4]
} -result {0 1 1 1}

test post-truncated "a truncated raw file fails the post" -body {
    set long [case_grid 2.25e-6 2.5e-10]
    lassign [case_two_tone $long 2e6 2.5e6 0.01 10.0 -2.0] i q
    set folder [file join $scratch truncated]
    case_run $folder $long $i $q 250n
    set path [file join $folder two_tone.raw]
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 end-100]
    close $channel
    lassign [post $folder] failed output
    list $failed [string match "*truncated data*" $output] [regexp {iip3_dbm} $output]
} -result {1 1 0}

test post-part "a run that stopped early fails the post" -body {
    set cut [case_grid 2.1e-6 2.5e-10]
    lassign [case_two_tone $cut 2e6 2.5e6 0.01 10.0 -2.0] i q
    set folder [file join $scratch part]
    case_run $folder $cut $i $q 250n
    lassign [post $folder] failed output
    list $failed [string match "*not a whole number*" $output]
} -result {1 1}

cleanupTests
