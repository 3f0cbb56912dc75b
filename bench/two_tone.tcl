source [file join [file dirname [info script]] post.tcl]

guarded {
    set params [deck_params]
    set f_one [impaq::deck::param $params f_one]
    set f_two [impaq::deck::param $params f_two]
    set power [impaq::deck::param $params p_tone]
    set settle [impaq::deck::param $params settle]

    set plot [impaq::raw::plot [file join [run_folder] two_tone.raw]]
    set t [impaq::raw::vector $plot time]

    # from the settling time to the end, which must be the common period
    set lines [impaq::twotone::record $t [impaq::raw::vector $plot if_i] [impaq::raw::vector $plot if_q] \
        $f_one $f_two $settle]
    set tones [list [dict get $lines one] [dict get $lines two]]
    set products [list [dict get $lines low] [dict get $lines high]]
    lassign [impaq::twotone::intercepts $power $tones $products] low high

    figure tone_one_mv [expr {1e3 * [dict get $lines one]}]
    figure tone_two_mv [expr {1e3 * [dict get $lines two]}]
    figure product_low_uv [expr {1e6 * [dict get $lines low]}]
    figure product_high_uv [expr {1e6 * [dict get $lines high]}]
    figure iip3_low_dbm $low
    figure iip3_high_dbm $high
    figure iip3_dbm [impaq::twotone::intercept $power $tones $products]
}
