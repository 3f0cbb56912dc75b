source [file join [file dirname [info script]] post.tcl]

guarded {
    set params [deck_params]
    set f_if [impaq::deck::param $params f_if]
    set vpin [expr {[impaq::deck::param $params rf_amp] / 2.0}]
    set supply [impaq::deck::param $params vdd]

    set plot [impaq::raw::plot [file join [run_folder] chain.raw]]
    set t [impaq::raw::vector $plot time]
    set stop [lindex $t end]
    set start [expr {$stop - 0.5 / $f_if}]

    # last half IF period
    lassign [impaq::fitted_sidebands $t [impaq::raw::vector $plot if_i] [impaq::raw::vector $plot if_q] \
        $f_if $start $stop] wanted image
    set power [impaq::power $t [impaq::raw::vector $plot current] [impaq::raw::vector $plot supply] \
        $start $stop]

    # TIA input common mode against its target of 0.28 vdd
    set offsets {}
    foreach name {input_cm_i input_cm_q} {
        set level [impaq::mean $t [impaq::raw::vector $plot $name] $start $stop]
        lappend levels $level
        lappend offsets [expr {1e3 * abs($level - 0.28 * $supply)}]
    }

    figure gain_db [impaq::db [expr {$wanted / $vpin}]]
    figure image_db [impaq::db [expr {$wanted / $image}]]
    figure power_mw [expr {1e3 * $power}]
    figure input_cm_v [impaq::worst $levels max]
    figure input_cm_offset_mv [impaq::worst $offsets max]
}
