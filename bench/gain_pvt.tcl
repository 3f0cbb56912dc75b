source [file join [file dirname [info script]] post.tcl]

guarded {
    set params [deck_params]
    set gains {}
    for {set point 1} {$point <= int([impaq::deck::param $params points])} {incr point} {
        set path [file join [run_folder] gain_pvt_$point.raw]
        lappend gains [dict get [zero_if_analysis $path $params] gain_db]
    }
    set low [impaq::worst $gains min]
    set high [impaq::worst $gains max]
    figure gain_min_db $low
    figure gain_max_db $high
    figure gain_spread_db [expr {$high - $low}]
}
