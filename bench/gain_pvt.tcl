source [file join [file dirname [info script]] post.tcl]

guarded {
    set params [deck_params]
    set period [expr {1.0 / [impaq::deck::param $params f_lo]}]
    set first [impaq::deck::param $params first]
    set segment [impaq::deck::param $params segment]
    set count [expr {int([impaq::deck::param $params measure])}]
    set points [expr {int([impaq::deck::param $params points])}]
    set vpin [expr {[impaq::deck::param $params rf_amp] / 2.0}]

    set gains {}
    for {set point 1} {$point <= $points} {incr point} {
        set plot [impaq::raw::plot [file join [run_folder] gain_pvt_$point.raw]]
        set t [impaq::raw::vector $plot time]
        set i [impaq::raw::vector $plot if_i]
        set q [impaq::raw::vector $plot if_q]
        set segments {}
        foreach end [list $first [expr {$first + $segment}] [expr {$first + 2 * $segment}]] {
            lappend segments [impaq::zeroif::segment $t $i $q [expr {$end - $count * $period}] $period $count]
        }
        lappend gains [dict get [impaq::zeroif::analyse {*}$segments $vpin] gain_db]
    }
    set low [impaq::worst $gains min]
    set high [impaq::worst $gains max]
    figure gain_min_db $low
    figure gain_max_db $high
    figure gain_spread_db [expr {$high - $low}]
}
