source [file join [file dirname [info script]] post.tcl]

# nominal, then the four ends of the supply and temperature ranges
set points {{1.2 27} {1.08 -40} {1.08 105} {1.32 -40} {1.32 105}}

guarded {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set template [file join $root bench gain_pvt.sp]
    set header [read_file $::env(SIGNOFF_HEADER)]
    set netlist $::env(SIGNOFF_NETLIST)
    set body [deck_body $template]

    set gains {}
    set index 0
    foreach point $points {
        lassign $point supply temperature
        incr index
        set folder [file join [run_folder] point_$index]
        file mkdir $folder

        # the corner's header at this point's supply and temperature, each set once
        set lines [lmap line [split $header \n] {
            if {[regexp -nocase {^\.param\s+vdd\s*=} $line]} {
                set line ".param vdd=$supply"
            } elseif {[regexp -nocase {^\.temp\s} $line]} {
                set line ".temp $temperature"
            }
            set line
        }]
        write_file [file join $folder run.sp] [join [list "* gain_pvt at $supply V and $temperature C" \
            {*}$lines ".include \"$netlist\"" $body .end] \n]
        simulate $folder $temperature

        set params [impaq::deck::params [file join $folder run.sp]]
        set segment [lindex [zero_if_segments [file join $folder gain_pvt.raw] $params 1] 0]
        set vpin [expr {[impaq::deck::param $params rf_amp] / 2.0}]
        set gain [impaq::zeroif::magnitude $segment $vpin]
        figure gain_point${index}_db $gain
        lappend gains $gain
    }

    set low [impaq::worst $gains min]
    set high [impaq::worst $gains max]
    figure gain_min_db $low
    figure gain_max_db $high
    figure gain_spread_db [expr {$high - $low}]
}
