source [file join [file dirname [info script]] post.tcl]

guarded {
    set plot [impaq::raw::plot [file join [run_folder] power_up.raw]]
    set t [impaq::raw::vector $plot time]
    set supply [impaq::raw::vector $plot vdd]
    set final_supply [lindex $supply end]
    set ramp_end [impaq::ramp_end $t $supply]

    # a dead bias settles at once, so the levels must sit where the bias puts them
    set bias [lindex [impaq::raw::vector $plot lo_bias] end]
    set level [lindex [impaq::raw::vector $plot lo_level] end]
    if {$bias < 0.2 * $final_supply || $bias > 0.6 * $final_supply} {
        error [format "lo_bias ends at %.3f V" $bias]
    }
    set shift [expr {($bias - $level) / $final_supply}]
    if {$shift < 0.1 || $shift > 0.3} {
        error [format "lo_level ends %.3f vdd below lo_bias" $shift]
    }

    set length [expr {[lindex $t end] - $ramp_end}]
    set figures {}
    set gates {}
    foreach name {lo_bias lo_level rf_rest gate_0 gate_90 gate_180 gate_270} {
        set settled [impaq::settle $t [impaq::raw::vector $plot $name] $ramp_end 0.02]
        if {$settled > $length / 2} {
            error "$name settled [format %.2f [expr {1e6 * $settled}]] us after the ramp, past half of the record"
        }
        if {[string match gate_* $name]} {
            lappend gates $settled
        } else {
            dict set figures ${name}_settle_us [expr {1e6 * $settled}]
        }
    }
    dict set figures gates_settle_us [expr {1e6 * [impaq::worst $gates max]}]

    dict for {name value} $figures {
        figure $name $value
    }
}
