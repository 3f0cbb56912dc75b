source [file join [file dirname [info script]] post.tcl]

guarded {
    set result [zero_if_analysis [file join [run_folder] zero_if.raw] [deck_params]]
    foreach name {gain_db gain_error_db phase_error_deg irr_db} {
        figure $name [dict get $result $name]
    }
    figure offset_i_mv [expr {1e3 * [dict get $result offset_i]}]
    figure offset_q_mv [expr {1e3 * [dict get $result offset_q]}]
}
