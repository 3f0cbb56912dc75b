source [file join [file dirname [info script]] post.tcl]

# expected output currents of the bias and its lo bias at each corner and
# crossing, from its operating point
set expected {
    tt      {i(vlna) 99.14e-6 i(vota_i) 19.94e-6 i(vota_q) 19.94e-6 i(vbleed_i) 55.07e-6 i(vbleed_q) 55.07e-6 v(lo_bias) 0.465}
    ss_cold {i(vlna) 74.00e-6 i(vota_i) 14.54e-6 i(vota_q) 14.54e-6 i(vbleed_i) 45.29e-6 i(vbleed_q) 45.29e-6 v(lo_bias) 0.559}
    ff_hot  {i(vlna) 133.2e-6 i(vota_i) 27.87e-6 i(vota_q) 27.87e-6 i(vbleed_i) 66.79e-6 i(vbleed_q) 66.79e-6 v(lo_bias) 0.360}
    ss_high_cold    {i(vlna) 76.88e-6 i(vota_i) 15.00e-6 i(vota_q) 15.00e-6 i(vbleed_i) 55.46e-6 i(vbleed_q) 55.46e-6 v(lo_bias) 0.559}
    ff_low_hot      {i(vlna) 130.3e-6 i(vota_i) 26.56e-6 i(vota_q) 26.56e-6 i(vbleed_i) 54.61e-6 i(vbleed_q) 54.61e-6 v(lo_bias) 0.363}
    ss_passives_bcs {i(vlna) 96.78e-6 i(vota_i) 19.31e-6 i(vota_q) 19.31e-6 i(vbleed_i) 55.33e-6 i(vbleed_q) 55.33e-6 v(lo_bias) 0.558}
    ff_passives_wcs {i(vlna) 102.4e-6 i(vota_i) 21.38e-6 i(vota_q) 21.38e-6 i(vbleed_i) 54.44e-6 i(vbleed_q) 54.44e-6 v(lo_bias) 0.348}
}

guarded {
    if {![info exists env(SIGNOFF_CORNER)] || ![dict exists $expected $env(SIGNOFF_CORNER)]} {
        error "no expected bias currents for corner [array get env SIGNOFF_CORNER]"
    }
    set currents [dict get $expected $env(SIGNOFF_CORNER)]

    set times {}
    foreach case {fast slow zero tia} {
        set plot [impaq::raw::plot [file join [run_folder] startup_$case.raw]]
        set t [impaq::raw::vector $plot time]
        set supply [impaq::raw::vector $plot vdd]
        set final_supply [lindex $supply end]
        set ramp_end [impaq::ramp_end $t $supply]

        set finals {}
        set values {}
        dict for {name value} $currents {
            lappend finals [lindex [impaq::raw::vector $plot $name] end]
            lappend values $value
        }
        impaq::started $finals $values 0.4
        dict for {name value} $currents {
            lappend times [impaq::settle $t [impaq::raw::vector $plot $name] $ramp_end 0.02]
        }

        # both TIAs must come back to half the supply, also from outputs at vdd
        foreach name {cm_i cm_q} {
            set cm [impaq::raw::vector $plot $name]
            impaq::started [list [lindex $cm end]] [list [expr {$final_supply / 2}]] 0.1
            if {[impaq::settle $t $cm $ramp_end 0.02] > [lindex $t end] - $ramp_end - 1e-6} {
                error "$name of the $case start has not settled a microsecond before the end"
            }
        }
    }
    figure settle_us [expr {1e6 * [impaq::worst $times max]}]
}
