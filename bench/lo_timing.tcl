source [file join [file dirname [info script]] post.tcl]

guarded {
    set params [deck_params]
    set period [expr {1.0 / [impaq::deck::param $params f_lo]}]
    set settle [impaq::deck::param $params settle]

    set operating [impaq::raw::plot [file join [run_folder] lo_threshold.raw]]
    set threshold [lindex [impaq::raw::vector $operating threshold] 0]

    set plot [impaq::raw::plot [file join [run_folder] lo_timing.raw]]
    set t [impaq::raw::vector $plot time]
    set gates [lmap name {gate_0 gate_90 gate_180 gate_270} {impaq::raw::vector $plot $name}]
    set result [impaq::timing::lo $t $gates $threshold $period $settle]

    figure width_pct [dict get $result width_pct]
    figure edge_ps [expr {1e12 * [dict get $result edge]}]
    figure gate_low_v [dict get $result low]
    figure gate_high_v [dict get $result high]
    figure threshold_v $threshold
    figure gap_ps [expr {1e12 * [dict get $result gap]}]
    figure dead_ps [expr {1e12 * [dict get $result dead]}]
    # below a tenth of a femtosecond the difference is the interpolation's own
    figure width_iq_ps [expr {round(1e16 * abs([dict get $result width_iq])) / 1e4}]
}
