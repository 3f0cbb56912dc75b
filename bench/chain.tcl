source [file join [file dirname [info script]] post.tcl]

guarded {
    set params [deck_params]
    set f_if [impaq::deck::param $params f_if]
    set vpin [expr {[impaq::deck::param $params rf_amp] / 2.0}]

    set plot [impaq::raw::plot [file join [run_folder] chain.raw]]
    set t [impaq::raw::vector $plot time]
    set stop [lindex $t end]
    set start [expr {$stop - 1.0 / $f_if}]

    # last whole IF period
    lassign [impaq::sidebands $t [impaq::raw::vector $plot if_i] [impaq::raw::vector $plot if_q] \
        $f_if $start 1] wanted image
    set power [impaq::power $t [impaq::raw::vector $plot current] [impaq::raw::vector $plot supply] \
        $start $stop]

    figure gain_db [impaq::db [expr {$wanted / $vpin}]]
    figure image_db [impaq::db [expr {$wanted / $image}]]
    figure power_mw [expr {1e3 * $power}]
}
