source [file join [file dirname [info script]] post.tcl]

guarded {
    set operating [impaq::raw::plot [file join [run_folder] lo_threshold.raw]]
    set threshold [lindex [impaq::raw::vector $operating threshold] 0]

    set plot [impaq::raw::plot [file join [run_folder] lo_timing.raw]]
    set t [impaq::raw::vector $plot time]
    set gates [lmap name {gate_0 gate_90 gate_180 gate_270} {impaq::raw::vector $plot $name}]
    set settled [impaq::timing::settling $t $gates $threshold 0.1e-12]

    # the last gaps stand for the settled ones, so the record must run on
    # well past the settling
    set length [lindex $t end]
    if {$settled > $length / 2} {
        error "settled at [format %.2f [expr {1e9 * $settled}]] ns, past half of the [format %.1f [expr {1e9 * $length}]] ns record"
    }
    figure wakeup_ns [expr {1e9 * $settled}]
    figure record_ns [expr {1e9 * $length}]
}
