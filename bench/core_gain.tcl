source [file join [file dirname [info script]] post.tcl]

guarded {
    set params [deck_params]
    set path [file join [run_folder] core_gain.raw]
    set segments [zero_if_segments $path $params]

    # RF current amplitude over each segment's window
    set plot [impaq::raw::plot $path]
    set t [impaq::raw::vector $plot time]
    set current [impaq::raw::vector $plot rf_current]
    set f_lo [impaq::deck::param $params f_lo]
    set count [expr {int([impaq::deck::param $params measure])}]
    set amplitudes {}
    foreach start [zero_if_windows $params] {
        lappend amplitudes [lindex [impaq::tone $t $current $f_lo $start $count] 0]
    }
    set amplitude [expr {([tcl::mathop::+ {*}$amplitudes]) / [llength $amplitudes]}]

    set result [impaq::zeroif::analyse {*}$segments $amplitude]
    figure transimpedance_i_db [dict get $result gain_i_db]
    figure transimpedance_q_db [dict get $result gain_q_db]
    figure transimpedance_db [impaq::worst [list [dict get $result gain_i_db] [dict get $result gain_q_db]] min]
    figure rf_current_ua [expr {1e6 * $amplitude}]
}
