source [file join [file dirname [info script]] post.tcl]

guarded {
    set params [deck_params]
    set period [expr {1.0 / [impaq::deck::param $params f_lo]}]
    set first [impaq::deck::param $params first]
    set segment [impaq::deck::param $params segment]
    set count [expr {int([impaq::deck::param $params measure])}]
    set vpin [expr {[impaq::deck::param $params rf_amp] / 2.0}]

    set plot [impaq::raw::plot [file join [run_folder] zero_if.raw]]
    set t [impaq::raw::vector $plot time]
    set i [impaq::raw::vector $plot if_i]
    set q [impaq::raw::vector $plot if_q]

    # the last LO periods before each phase step
    set segments {}
    foreach end [list $first [expr {$first + $segment}] [expr {$first + 2 * $segment}]] {
        lappend segments [impaq::zeroif::segment $t $i $q [expr {$end - $count * $period}] $period $count]
    }
    set result [impaq::zeroif::analyse {*}$segments $vpin]
    foreach name {gain_db gain_error_db phase_error_deg irr_db} {
        figure $name [dict get $result $name]
    }
}
