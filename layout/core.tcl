drc off
snap internal
file mkdir build/layout
cd build/layout

# geometry helpers

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# device cells

# every cell is drawn once with port labels, read, and then stripped of its
# labels, because the same names in many instances would join nets in the
# flattened extraction
proc device_cell {kind params} {
    global cells
    set key [list $kind $params]
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set name [magic::gencell_makecell sg13g2::$kind {*}$params]
    load $name
    select top cell
    set bbox [box values]
    set labels {}
    set count [port last]
    for {set index 1} {$index <= $count} {incr index} {
        set label [port $index name]
        findlabel $label
        lassign [box values] x y
        lappend labels $label [list $x $y]
    }
    select top cell
    erase labels
    set cells($key) [list $name $bbox $labels]
    return $cells($key)
}

proc mos_cell {kind w l ng} {
    set finger [expr {double($w) / $ng}]
    return [device_cell $kind [list w $finger l $l nf $ng m 1 topc 1 botc 1 \
        conn_gates 1 guard 1 viasrc 0 viadrn 0 viagate 0]]
}

proc rppd_cell {w l} {
    return [device_cell rppd [list w $w l $l bar 0 guard 0]]
}

# Magic writes rppd without EXTBlock (111/0), and has no layer for it. a
# one-rectangle GDS cell is written here and read back read-only, so that
# Magic copies it into its own GDS untouched
proc gds_record {type data} {
    return [binary format SS [expr {[string length $data] + 4}] $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text "\0"}
    return $text
}

proc extblock_cell {w l} {
    global extblocks
    set key [list $w $l]
    if {[info exists extblocks($key)]} {
        return $extblocks($key)
    }
    lassign [rppd_cell $w $l] cell bbox
    lassign $bbox x0 y0 x1 y1
    set name extblock_[array size extblocks]
    set half [expr {round(($w / 2.0 + 0.18) * 1000)}]
    set low [expr {round($y0 * 1000)}]
    set high [expr {round($y1 * 1000)}]
    set stamp [binary format S6 {1970 1 1 0 0 0}]
    set units [binary format H32 3E4189374BC6A7EF3944B82FA09B5A53]
    set points [binary format I10 [list -$half $low $half $low $half $high -$half $high -$half $low]]
    set stream [gds_record 0x0002 [binary format S 600]]
    append stream [gds_record 0x0102 $stamp$stamp]
    append stream [gds_record 0x0206 [gds_string extblock]]
    append stream [gds_record 0x0305 $units]
    append stream [gds_record 0x0502 $stamp$stamp]
    append stream [gds_record 0x0606 [gds_string $name]]
    append stream [gds_record 0x0800 ""]
    append stream [gds_record 0x0D02 [binary format S 111]]
    append stream [gds_record 0x0E02 [binary format S 0]]
    append stream [gds_record 0x1003 $points]
    append stream [gds_record 0x1100 ""]
    append stream [gds_record 0x0700 ""]
    append stream [gds_record 0x0400 ""]
    set file [open $name.gds wb]
    puts -nonewline $file $stream
    close $file
    gds readonly true
    gds read $name.gds
    gds readonly false
    set extblocks($key) $name
    return $name
}

# the generator stops at 30 um a side, although the kit allows 5625 um2 per MIM
proc cmim_cell {w l} {
    return [device_cell cap_cmim [list w $w l $l wmax 75 lmax 75]]
}

# device list of a block

proc mos {name kind w l ng drain gate source body} {
    global devices
    lappend devices($::block) [list $name mos [list $kind $w $l $ng] \
        [list $drain $gate $source $body]]
}

# series string of equal rppd segments, folded so that neighbours join by
# their ends
proc rppd {name w l segments first last} {
    global devices
    lappend devices($::block) [list $name rppd [list $w $l $segments] \
        [list $first $last]]
}

proc cmim {name w l top bottom} {
    global devices
    lappend devices($::block) [list $name cmim [list $w $l] [list $top $bottom]]
}

# sub-block: its port tracks end in a strip along its left side
proc sub {name cell map} {
    global devices
    lappend devices($::block) [list $name sub $cell $map]
}

# outline of a device, including the tabs drawn around it
proc device_size {device} {
    global block_info
    lassign $device name type size nets
    switch $type {
        mos {
            lassign $size kind w l ng
            lassign [mos_cell $kind $w $l $ng] cell bbox
            lassign $bbox x0 y0 x1 y1
            return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {-$x0}] [expr {-$y0}]]
        }
        rppd {
            lassign $size w l segments
            extblock_cell $w $l
            lassign [rppd_cell $w $l] cell bbox
            lassign $bbox x0 y0 x1 y1
            set pitch [expr {$x1 - $x0 + 1.2}]
            return [list [expr {$pitch * ($segments - 1) + $x1 - $x0 + 2.0}] \
                [expr {$y1 - $y0}] [expr {1.0 - $x0}] [expr {-$y0}]]
        }
        cmim {
            lassign $size w l
            lassign [cmim_cell $w $l] cell bbox
            lassign $bbox x0 y0 x1 y1
            return [list [expr {$x1 - $x0 + 6.0}] [expr {$y1 - $y0}] \
                [expr {2.5 - $x0}] [expr {-$y0}]]
        }
        sub {
            set info $block_info($size)
            lassign [dict get $info bbox] x0 y0 x1 y1
            return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {-$x0}] [expr {-$y0}]]
        }
    }
}

proc draw_sub {cell map ox oy} {
    global block_info inherited
    set info $block_info($cell)
    getcell $cell child 0 0 parent [snap $ox] [snap $oy]
    set pins {}
    lassign [dict get $info zone] low high
    dict for {port net} $map {
        set y [expr {$oy + [dict get $info track $port]}]
        lappend pins [list $net metal4 [expr {$ox + $low}] [expr {$ox + $high}] $y]
    }
    foreach used [dict get $info taken] {
        lassign $used x ylow yhigh
        lappend inherited [list [expr {$ox + $x}] [expr {$oy + $ylow}] [expr {$oy + $yhigh}]]
    }
    return $pins
}

# pins are {net layer xlow xhigh y}: metal1 or metal2 strips to take a via
# up to Metal3, or a Metal4 strip to take one down

proc draw_mos {size nets ox oy} {
    lassign $size kind w l ng
    lassign $nets drain gate source body
    lassign [mos_cell $kind $w $l $ng] cell bbox labels
    getcell $cell child 0 0 parent [snap $ox] [snap $oy]
    set labels [dict create {*}$labels]
    set finger [expr {double($w) / $ng}]
    if {$ng == 1} {
        lassign [dict get $labels D] xd yc
        lassign [dict get $labels S] xs
        set stripes [list $xd $xs]
    } else {
        lassign [dict get $labels D0] xd yc
        lassign [dict get $labels S1] xs
        set pitch [expr {$xs - $xd}]
        set stripes {}
        for {set index 0} {$index <= $ng} {incr index} {
            lappend stripes [expr {$xd + $index * $pitch}]
        }
    }
    set yc [expr {$oy + $yc}]
    set pins {}

    # drain and source straps
    if {$ng == 1} {
        set offset [expr {$finger >= 1.2 ? $finger / 4.0 : 0.05}]
        set pad [expr {$finger >= 1.2 ? 0.25 : 0.2}]
        set y [expr {$yc - $offset}]
        lassign $bbox x0 y0 x1 y1
        foreach x $stripes net [list $drain $source] end [list [expr {$ox + $x0 - 1.0}] [expr {$ox + $x1 + 1.0}]] \
                reach {-1 1} {
            set x [expr {$ox + $x}]
            centred via1 $x $y 0.3 0.3
            rect metal2 [expr {min($x, $end) - 0.15}] [expr {$y - $pad}] \
                [expr {max($x, $end) + 0.15}] [expr {$y + $pad}]
            lappend pins [list $net metal2 [expr {min($x, $end)}] [expr {max($x, $end)}] $y \
                none [expr {$reach > 0 ? "high" : "low"}]]
        }
    } else {
        set bars [list [expr {$yc + $finger / 4.0}] [expr {$yc - $finger / 4.0}]]
        foreach parity {0 1} net [list $drain $source] y $bars {
            set xs {}
            set index 0
            foreach x $stripes {
                if {$index % 2 == $parity} {
                    set x [expr {$ox + $x}]
                    centred via1 $x $y 0.3 0.4
                    lappend xs $x
                }
                incr index
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            set extra [expr {$high - $low < 0.5 ? 0.6 : 0.0}]
            set low [expr {$low - $extra}]
            set high [expr {$high + $extra}]
            lassign $bbox x0 y0 x1 y1
            if {$parity == 0} {
                set low [expr {$ox + $x0 - 1.0}]
            } else {
                set high [expr {$ox + $x1 + 1.0}]
            }
            rect metal2 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
            lappend pins [list $net metal2 $low $high $y]
        }
    }

    # gate strap along the top, ring along the bottom
    lassign [dict get $labels G] xg yg
    set first [expr {$ox + [lindex $stripes 0] + 0.2}]
    set last [expr {$ox + [lindex $stripes end] - 0.2}]
    if {$ng == 1} {
        set x [expr {($first + $last) / 2.0}]
        set y [expr {$oy + $yg}]
        centred via1 $x $y 0.3 0.21
        rect metal2 [expr {$x - 1.5}] [expr {$y - 0.105}] [expr {$x + 1.5}] [expr {$y + 0.195}]
        lappend pins [list $gate metal2 [expr {$x - 1.35}] [expr {$x + 1.35}] [expr {$y + 0.045}] none middle]
    } else {
        lappend pins [list $gate metal1 $first $last [expr {$oy + $yg}] up middle]
    }

    # the ring is joined at its lower left corner and taken out sideways
    lassign [dict get $labels B] xb yb
    lassign $bbox x0 y0 x1 y1
    set x [expr {$ox + $x0 + 0.3}]
    set y [expr {$oy + $yb}]
    centred via1 $x $y 0.3 0.21
    rect metal2 [expr {$x - 2.0}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lappend pins [list $body metal2 [expr {$x - 1.85}] $x $y]
    return $pins
}

proc draw_rppd {size nets ox oy} {
    lassign $size w l segments
    lassign $nets first last
    lassign [rppd_cell $w $l] cell bbox labels
    set block [extblock_cell $w $l]
    lassign $bbox x0 y0 x1 y1
    set pitch [expr {$x1 - $x0 + 1.2}]
    set labels [dict create {*}$labels]
    set top [expr {$oy + [lindex [dict get $labels R1] 1]}]
    set bottom [expr {$oy + [lindex [dict get $labels R2] 1]}]
    for {set index 0} {$index < $segments} {incr index} {
        set x [expr {$ox + $index * $pitch}]
        getcell $cell child 0 0 parent [snap $x] [snap $oy]
        getcell $block child 0 0 parent [snap $x] [snap $oy]
        if {$index > 0} {
            set y [expr {$index % 2 ? $bottom : $top}]
            rect metal2 [expr {$x - $pitch - 0.18}] [expr {$y - 0.185}] \
                [expr {$x + 0.18}] [expr {$y + 0.185}]
        }
    }
    set end [expr {$ox + ($segments - 1) * $pitch}]
    set y [expr {$segments % 2 ? $bottom : $top}]
    rect metal2 [expr {$ox - 1.15}] [expr {$top - 0.15}] [expr {$ox + 0.15}] [expr {$top + 0.15}]
    rect metal2 [expr {$end - 0.15}] [expr {$y - 0.15}] [expr {$end + 1.15}] [expr {$y + 0.15}]
    return [list [list $first metal2 [expr {$ox - 1.0}] $ox $top] \
        [list $last metal2 $end [expr {$end + 1.0}] $y]]
}

# top plate out on TopMetal1 to the right, bottom plate out on Metal5 to the
# left, each down to Metal3 outside the capacitor
proc draw_cmim {size nets ox oy} {
    lassign $size w l
    lassign $nets top bottom
    lassign [cmim_cell $w $l] cell bbox
    lassign $bbox x0 y0 x1 y1
    getcell $cell child 0 0 parent [snap $ox] [snap $oy]
    set plate [expr {$w / 2.0 - 0.2}]
    set run [expr {min(8.0, $w / 2.0)}]

    set xt [expr {$ox + $x1 + 2.1}]
    set yt [expr {$oy + 1.2}]
    rect metal6 [expr {$ox + $plate - 2.0}] [expr {$yt - 1.0}] [expr {$xt + 1.0}] [expr {$yt + 1.0}]
    centred metal5 $xt $yt 1.0 1.0
    centred via5 $xt $yt 0.62 0.62
    centred via4 $xt $yt 0.3 0.3
    rect metal4 [expr {$xt - $run - 0.15}] [expr {$yt - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]

    set xb [expr {$ox + $x0 - 1.4}]
    set yb [expr {$oy - 1.2}]
    rect metal5 [expr {$xb - 0.4}] [expr {$yb - 0.5}] [expr {$ox + $x0 + 0.5}] [expr {$yb + 0.5}]
    centred via4 $xb $yb 0.3 0.3
    rect metal4 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + $run + 0.15}] [expr {$yb + 0.15}]
    return [list [list $top metal4 [expr {$xt - $run}] $xt $yt none high] \
        [list $bottom metal4 $xb [expr {$xb + $run}] $yb]]
}

# one block: rows of devices above and below a channel of Metal4 tracks, one
# track per net, and Metal3 drops from every pin to its net's track. rows are
# given top first, and below counts the rows under the channel. ports leave on
# the left, each over the whole port strip. nets of a group get tracks of
# equal length side by side

# one row of devices from x = offset, standing on base (up) or hanging from it
# (down); returns the pins of its devices
proc place_row {row offset lookup base direction} {
    set pins {}
    set x [expr {$offset + 4.0}]
    foreach id $row {
        set device [dict get $lookup $id]
        lassign [device_size $device] width tall dx dy
        lassign $device id type size netlist
        set y [expr {$direction eq "up" ? $base + $dy : $base - $tall + $dy}]
        set ::origin($id) [list [expr {$x + $dx}] $y]
        set pins [concat $pins [draw_$type $size $netlist [expr {$x + $dx}] $y]]
        set x [expr {$x + $width + 4.0}]
    }
    return $pins
}

proc build_block {name rows below offsets ports groups} {
    global devices block_info inherited
    set inherited {}
    set lookup [dict create]
    foreach device $devices($name) {
        dict set lookup [lindex $device 0] $device
        device_size $device
    }
    cellname create $name
    load $name

    # tracks
    set nets {}
    foreach net [concat $ports {*}$groups] {
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    foreach device $devices($name) {
        if {[lindex $device 1] eq "sub"} {
            set netlist [dict values [lindex $device 3]]
        } else {
            set netlist [lindex $device 3]
        }
        foreach net $netlist {
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
    }
    set sequence {}
    foreach net $nets {
        set group {}
        foreach members $groups {
            if {[lsearch $members $net] >= 0} {set group $members}
        }
        if {$group eq ""} {
            lappend sequence $net
        } elseif {[lsearch $sequence $net] < 0} {
            lappend sequence shield
            foreach member $group {
                lappend sequence $member shield
            }
        }
    }
    set pitch 0.8
    set track [dict create]
    set shields {}
    set index 0
    foreach net $sequence {
        set y [expr {1.0 + $index * $pitch}]
        if {$net eq "shield"} {
            lappend shields $y
        } else {
            dict set track $net $y
        }
        incr index
    }
    set channel [expr {2.0 + $index * $pitch}]

    # placement
    set gap 4.0
    set above [expr {[llength $rows] - $below}]
    set pins {}
    set placed {}
    foreach row $rows offset $offsets {
        set height 0
        foreach id $row {
            lassign [device_size [dict get $lookup $id]] width tall
            if {$tall > $height} {set height $tall}
        }
        lappend placed [list $row $offset $height]
    }
    set base [expr {$channel + $gap}]
    for {set index [expr {$above - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $placed $index] row offset height
        set pins [concat $pins [place_row $row $offset $lookup $base up]]
        set base [expr {$base + $height + $gap}]
    }
    set base [expr {-$gap}]
    for {set index $above} {$index < [llength $rows]} {incr index} {
        lassign [lindex $placed $index] row offset height
        set pins [concat $pins [place_row $row $offset $lookup $base down]]
        set base [expr {$base - $height - $gap}]
    }

    # drops, the pins with the least room first. a pin that finds no room is
    # put first and the whole assignment starts again
    set order {}
    foreach pin $pins {
        lassign $pin net layer low high
        lappend order [list [expr {$high - $low}] $pin]
    }
    set order [lsort -real -index 0 $order]
    set urgent {}
    for {set attempt 0} {$attempt < 60} {incr attempt} {
        set taken $inherited
        set drops {}
        set failed ""
        foreach entry [concat $urgent $order] {
            set pin [lindex $entry 1]
            lassign $pin net layer low high y side prefer
            set ty [dict get $track $net]
            set ylow [expr {min($y, $ty) - 0.5}]
            set yhigh [expr {max($y, $ty) + 0.5}]
            set chosen ""
            set steps [expr {int(round(($high - $low) / 0.05))}]
            for {set step 0} {$step <= $steps} {incr step} {
                if {$prefer eq "high"} {
                    set x [expr {$high - $step * 0.05}]
                } elseif {$prefer eq "middle"} {
                    set sign [expr {$step % 2 ? -1 : 1}]
                    set x [expr {($low + $high) / 2.0 + $sign * (($step + 1) / 2) * 0.05}]
                    if {$x < $low || $x > $high} continue
                } else {
                    set x [expr {$low + $step * 0.05}]
                }
                set free 1
                foreach used $taken {
                    lassign $used ux ulow uhigh
                    if {abs($ux - $x) < 0.55 && $ylow < $uhigh && $yhigh > $ulow} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set chosen $x
                    break
                }
            }
            if {$chosen eq ""} {
                set failed $entry
                break
            }
            lappend taken [list $chosen $ylow $yhigh]
            lappend drops [list $chosen $pin]
        }
        if {$failed eq ""} break
        set urgent [concat [list $failed] [lsearch -all -inline -not -exact $urgent $failed]]
        set order [lsearch -all -inline -not -exact $order $failed]
    }
    if {$failed ne ""} {
        error "$name: no room for a drop of [lindex $failed 1]"
    }

    set spans [dict create]
    foreach drop $drops {
        lassign $drop x pin
        lassign $pin net layer low high y side prefer
        set ty [dict get $track $net]
        set yv $y
        if {$layer eq "metal1"} {
            centred via1 $x $y 0.3 0.21
            if {$side eq "up"} {
                set yv [expr {$y + 0.15}]
            } else {
                set yv [expr {$y - 0.15}]
            }
            centred metal2 $x $yv 0.3 0.5
        }
        if {$layer eq "metal4"} {
            centred via3 $x $yv 0.3 0.3
        } else {
            centred via2 $x $yv 0.3 0.3
        }
        rect metal3 [expr {$x - 0.15}] [expr {min($yv, $ty) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($yv, $ty) + 0.15}]
        centred via3 $x $ty 0.3 0.3
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] xlow xhigh
            dict set spans $net [list [expr {min($xlow, $x)}] [expr {max($xhigh, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    # tracks, the ports run out through the port strip
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set high [expr {$bx0 - 1.0}]
    set low [expr {$high - 0.6 * [llength $ports] - 0.6}]
    foreach group $groups {
        lassign [dict get $spans [lindex $group 0]] xlow xhigh
        foreach net $group {
            lassign [dict get $spans $net] first last
            set xlow [expr {min($xlow, $first)}]
            set xhigh [expr {max($xhigh, $last)}]
        }
        foreach net $group {
            dict set spans $net [list $xlow $xhigh]
        }
    }
    foreach net $nets {
        set ty [dict get $track $net]
        lassign [dict get $spans $net] xlow xhigh
        if {[lsearch $ports $net] >= 0} {set xlow $low}
        rect metal4 [expr {$xlow - 0.25}] [expr {$ty - 0.15}] [expr {$xhigh + 0.25}] [expr {$ty + 0.15}]
    }

    # grouped lines have a vss track on either side, tied to vss in the port strip
    set shield_end $low
    foreach group $groups {
        set shield_end [expr {max($shield_end, [lindex [dict get $spans [lindex $group 0]] 1])}]
    }
    set vss [dict get $track vss]
    set x [expr {$low + 0.3}]
    foreach y $shields {
        rect metal4 [expr {$low - 0.25}] [expr {$y - 0.15}] [expr {$shield_end + 0.25}] [expr {$y + 0.15}]
        centred via3 $x $y 0.3 0.3
        centred via3 $x $vss 0.3 0.3
        rect metal3 [expr {$x - 0.15}] [expr {min($y, $vss) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $vss) + 0.15}]
        set x [expr {$x + 0.6}]
    }
    select top cell
    set own {}
    foreach used [lrange $taken [llength $inherited] end] {
        lappend own $used
    }
    set block_info($name) [dict create track $track spans $spans zone [list [expr {$low + 0.3}] [expr {$high - 0.3}]] \
        bbox [box values] taken $own edge $low]
}

# two devices split into units and interleaved, first ABBA then BAAB
proc centroid {first second units} {
    set order {}
    for {set index 1} {$index <= $units} {incr index} {
        if {($index - 1) % 4 == 0 || ($index - 1) % 4 == 3} {
            lappend order ${first}_$index ${second}_$index
        } else {
            lappend order ${second}_$index ${first}_$index
        }
    }
    return $order
}

proc mos_units {name kind w l ng units drain gate source body} {
    for {set index 1} {$index <= $units} {incr index} {
        mos ${name}_$index $kind [expr {double($w) / $units}] $l [expr {$ng / $units}] \
            $drain $gate $source $body
    }
}

# amplifier with its common-mode loop

set block ota
set devices(ota) {}

mos bias sg13_lv_pmos 4 0.5 2 ibias ibias vdd vdd
mos tail sg13_lv_pmos 34 0.5 17 tail ibias vdd vdd
mos_units in_p sg13_lv_pmos 192 0.5 32 4 first_n in_p tail tail
mos_units in_n sg13_lv_pmos 192 0.5 32 4 first_p in_n tail tail
mos_units load_p sg13_lv_nmos 24 0.5 6 2 first_p load_gate vss vss
mos_units load_n sg13_lv_nmos 24 0.5 6 2 first_n load_gate vss vss
rppd sense_p 0.5 38.5 20 first_p load_gate
rppd sense_n 0.5 38.5 20 first_n load_gate
mos cross_p sg13_lv_nmos 0.6 0.5 1 first_p first_n vss vss
mos cross_n sg13_lv_nmos 0.6 0.5 1 first_n first_p vss vss
mos drive_p sg13_lv_nmos 80 0.5 20 out_n first_p vss vss
mos drive_n sg13_lv_nmos 80 0.5 20 out_p first_n vss vss
mos source_p sg13_lv_pmos 40 0.5 8 out_p cmfb vdd vdd
mos source_n sg13_lv_pmos 40 0.5 8 out_n cmfb vdd vdd
mos copy_p sg13_lv_nmos 8 0.5 2 push_p first_p vss vss
mos copy_n sg13_lv_nmos 8 0.5 2 push_n first_n vss vss
mos mirror_p sg13_lv_pmos 5 0.3 1 push_p push_p vdd vdd
mos mirror_n sg13_lv_pmos 5 0.3 1 push_n push_n vdd vdd
mos push_p sg13_lv_pmos 50 0.3 10 out_p push_p vdd vdd
mos push_n sg13_lv_pmos 50 0.3 10 out_n push_n vdd vdd
rppd null_p 1 5 1 first_n null_p
rppd null_n 1 5 1 first_p null_n
cmim comp_p 24 24 null_p out_p
cmim comp_n 24 24 null_n out_n

rppd cm_sense_p 0.5 38 5 out_p sense
rppd cm_sense_n 0.5 38 5 out_n sense
cmim lead_p 8 8 out_p sense
cmim lead_n 8 8 out_n sense
mos track_cascode sg13_lv_nmos 2.5 0.5 1 ibleed_copy tail track_drain vss
mos track sg13_lv_nmos 5 2 1 track_drain ibleed track vss
rppd degen 1 7.48 4 track vss
mos track_diode sg13_lv_pmos 8 2 2 ibleed_copy ibleed_copy vdd vdd
mos mirror sg13_lv_pmos 8 2 2 sink_gate ibleed_copy vdd vdd
mos replica sg13_lv_nmos 32 0.5 8 sink_gate vcm_out replica vss
mos sink_ref sg13_lv_nmos 24 6 2 replica sink_gate vss vss
mos sink sg13_lv_nmos 48 6 4 common sink_gate vss vss
mos_units pair_a sg13_lv_nmos 32 0.5 8 2 dummy sense common vss
mos_units pair_b sg13_lv_nmos 32 0.5 8 2 cmfb vcm_out common vss
mos diode sg13_lv_pmos 2.5 0.5 1 cmfb cmfb vdd vdd
mos dummy sg13_lv_pmos 2.5 0.5 1 dummy dummy vdd vdd

build_block ota [list \
    {comp_p comp_n lead_p lead_n null_p null_n degen} \
    {sense_p sense_n cm_sense_p cm_sense_n} \
    [concat bias [centroid in_p in_n 4] tail] \
    {source_p source_n mirror_p mirror_n push_p push_n track_diode mirror diode dummy} \
    [concat [centroid load_p load_n 2] cross_p cross_n drive_p drive_n copy_p copy_n] \
    [concat track_cascode track replica sink_ref sink [centroid pair_a pair_b 2]] \
] 2 {9 0 6 3 0 5} {in_p in_n out_p out_n vcm_out ibias ibleed tail vdd vss} {}

# core: mixer, feedback, input filter and bleed around the two amplifiers

set block core
set devices(core) {}

foreach phase {0 90 180 270} {
    mos_units sw$phase sg13_lv_nmos 24 0.13 8 2 bb_$phase lo_$phase rf vss
}
foreach side {i q} inputs {{0 180} {90 270}} {
    lassign $inputs plus minus
    sub ota_$side ota [dict create in_p bb_$minus in_n bb_$plus out_p if_${side}_p \
        out_n if_${side}_n vcm_out vcm_out ibias ibias_$side ibleed ibleed_$side \
        tail tail_$side vdd vdd vss vss]
    rppd rf_${side}_p 4 18.25 1 if_${side}_p bb_$plus
    rppd rf_${side}_n 4 18.25 1 if_${side}_n bb_$minus
    cmim cf_${side}_p 66 66 if_${side}_p bb_$plus
    cmim cf_${side}_n 66 66 if_${side}_n bb_$minus
    foreach unit {1 2 3 4} {
        cmim cin_${side}_p$unit 57.5 57.5 bb_$plus vss
        cmim cin_${side}_n$unit 57.5 57.5 bb_$minus vss
    }
    mos bleed_cascode_$side sg13_lv_nmos 10 0.5 2 ibleed_$side tail_$side bleed_drain_$side vss
    mos bleed_ref_$side sg13_lv_nmos 20 2 4 bleed_drain_$side ibleed_$side bleed_ref_$side vss
    rppd degen_ref_$side 1 7.48 1 bleed_ref_$side vss
    mos_units bleed_${side}_p sg13_lv_nmos 80 2 16 4 bb_$plus ibleed_$side bleed_p_$side vss
    rppd degen_${side}_p 4 7.48 1 bleed_p_$side vss
    mos_units bleed_${side}_n sg13_lv_nmos 80 2 16 4 bb_$minus ibleed_$side bleed_n_$side vss
    rppd degen_${side}_n 4 7.48 1 bleed_n_$side vss
}

# end dummies, shorted to vss
foreach row {a b c d} {
    cmim dummy_${row}_left 10 57.5 vss vss
    cmim dummy_${row}_right 10 66 vss vss
}
rppd rf_dummy_left 4 18.25 1 vss vss
rppd rf_dummy_right 4 18.25 1 vss vss

build_block core [list \
    {ota_i rf_dummy_left rf_i_p rf_q_n rf_q_p rf_i_n rf_dummy_right ota_q degen_ref_i degen_i_p degen_i_n degen_ref_q degen_q_p degen_q_n} \
    [concat {sw0_1 sw90_1 sw180_1 sw270_1 sw270_2 sw180_2 sw90_2 sw0_2} \
        bleed_cascode_i bleed_ref_i [centroid bleed_i_p bleed_i_n 4] \
        [centroid bleed_q_p bleed_q_n 4] bleed_ref_q bleed_cascode_q] \
    {dummy_a_left cin_i_p1 cin_q_p1 cin_i_n1 cin_q_n1 cf_i_p dummy_a_right} \
    {dummy_b_left cin_q_n2 cin_i_n2 cin_q_p2 cin_i_p2 cf_q_n dummy_b_right} \
    {dummy_c_left cin_i_n3 cin_q_n3 cin_i_p3 cin_q_p3 cf_q_p dummy_c_right} \
    {dummy_d_left cin_q_p4 cin_i_p4 cin_q_n4 cin_i_n4 cf_i_n dummy_d_right} \
] 5 {0 0 0 2.5 5 7.5} \
    {rf lo_0 lo_90 lo_180 lo_270 if_i_p if_i_n if_q_p if_q_n vcm_out ibias_i ibias_q ibleed_i ibleed_q vdd vss} \
    {{lo_0 lo_90 lo_180 lo_270} {bb_0 bb_90 bb_180 bb_270}}

# port labels at the left ends of the port tracks
set info $block_info(core)
set edge [dict get $info edge]
set index 1
foreach net {rf lo_0 lo_90 lo_180 lo_270 if_i_p if_i_n if_q_p if_q_n vcm_out
        ibias_i ibias_q ibleed_i ibleed_q vdd vss} {
    set y [dict get $info track $net]
    box [snap [expr {$edge - 0.25}]] [snap [expr {$y - 0.15}]] [snap [expr {$edge + 0.25}]] [snap [expr {$y + 0.15}]]
    label $net c metal4
    port make $index
    incr index
}

# baseband nets named for the benches that probe them
foreach net {bb_0 bb_90 bb_180 bb_270} {
    set y [dict get $info track $net]
    set x [lindex [dict get $info spans $net] 0]
    box [snap [expr {$x - 0.15}]] [snap [expr {$y - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$y + 0.15}]]
    label $net c metal4
}

# inner nets named for the node sets of the benches that place the core. an
# amplifier's nets are labelled in the core over its own tracks, each with its
# side, because labels inside the amplifier cell would join the two sides
foreach side {i q} {
    foreach net {tail bleed_drain bleed_ref bleed_p bleed_n} {
        set y [dict get $info track ${net}_$side]
        set x [lindex [dict get $info spans ${net}_$side] 0]
        box [snap [expr {$x - 0.15}]] [snap [expr {$y - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$y + 0.15}]]
        label ${net}_$side c metal4
    }
}
set amplifier $block_info(ota)
foreach side {i q} {
    lassign $origin(ota_$side) ox oy
    dict for {net y} [dict get $amplifier track] {
        if {$net in {in_p in_n out_p out_n vcm_out ibias ibleed tail vdd vss}} {
            continue
        }
        set x [expr {$ox + [lindex [dict get $amplifier spans $net] 0]}]
        rect metal4 [expr {$x - 0.15}] [expr {$oy + $y - 0.15}] [expr {$x + 0.15}] [expr {$oy + $y + 0.15}]
        label ${net}_$side c metal4
    }
}

gds write core.gds

# the project's own extraction, flat and with the fingers of each transistor
# merged, because signoff's keeps every finger as a transistor of its own and
# the core's bench then runs for over 30 minutes a corner
flatten core_flat
load core_flat
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o core_flat.spice
set file [open core_flat.spice]
set text [read $file]
close $file
regsub -all {(\.(subckt|ends)) core_flat} $text {\1 core} text
regsub -all {\n\+} $text { } text

# resistor bodies come out as nodes of their own that touch only capacitors.
# the kit's rppd model carries its own body capacitance, and a node with no dc
# path leaves the operating point singular, so their capacitors are dropped
set lines [split $text \n]
set connected {}
foreach line $lines {
    if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
        foreach node $ports {
            dict set connected $node 1
        }
    } elseif {[regexp -nocase {^x} $line]} {
        set nodes [lsearch -all -inline -not [lrange $line 1 end] *=*]
        foreach node [lrange $nodes 0 end-1] {
            dict set connected $node 1
        }
    }
}
set kept {}
foreach line $lines {
    if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s} $line -> first second]
            && !([dict exists $connected $first] && [dict exists $connected $second])} {
        continue
    }
    lappend kept $line
}
# the long serpentines of the sense resistors come out as strings of rppd
# segments joined by metal, each a model instance of its own, which cost a
# fifth of a simulation. a string of five or more becomes one device. the
# contact heads of each joint (2 rzspec/w in the kit's model) are kept as
# 0.27 um of body at the typical sheet resistance, and the joints' capacitors
# move to the string's first end. shorter strings stay as drawn, because the
# schematic draws them segment by segment too
set ports {}
set uses {}
set resistors {}
foreach line $kept {
    if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
        set ports $names
    } elseif {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+l=(\S+)u\s+w=(\S+)u\s*$} $line \
            -> name first second body length width]} {
        dict set resistors $name [list $first $second $body $length $width]
        dict incr uses $body
    } elseif {[regexp -nocase {^x\S+\s+\S+\s+\S+\s+\S+\s+rppd\s} $line]} {
        # the merge below rewrites every rppd line, so one it cannot read would be lost
        error "unread rppd line in the extraction: $line"
    } elseif {[regexp -nocase {^x} $line]} {
        foreach node [lrange [lsearch -all -inline -not [lrange $line 1 end] *=*] 0 end-1] {
            dict incr uses $node
        }
    }
}

# joints: nodes between exactly two equal segments and nothing else
set ends {}
dict for {name device} $resistors {
    foreach node [lrange $device 0 1] {
        dict lappend ends $node $name
    }
}
set joints {}
dict for {node names} $ends {
    if {[llength $names] != 2 || [dict exists $uses $node] || $node in $ports} {
        continue
    }
    lassign [dict get $resistors [lindex $names 0]] - - body length width
    lassign [dict get $resistors [lindex $names 1]] - - other_body other_length other_width
    if {$body eq $other_body && $width == $other_width && $length == $other_length} {
        dict set joints $node $names
    }
}

# strings, walked from a segment with a free end
set moved {}
set strings {}
set done {}
dict for {name device} $resistors {
    lassign $device first second
    if {[dict exists $done $name] || ([dict exists $joints $first] && [dict exists $joints $second])} {
        continue
    }
    set start [expr {[dict exists $joints $first] ? $second : $first}]
    set node $start
    set segment $name
    set members {}
    set inner {}
    while 1 {
        dict set done $segment 1
        lappend members $segment
        lassign [dict get $resistors $segment] a b
        set node [expr {$a eq $node ? $b : $a}]
        if {![dict exists $joints $node]} {
            break
        }
        lappend inner $node
        set segment [lindex [lsearch -all -inline -not [dict get $joints $node] $segment] 0]
    }
    if {[llength $members] >= 5} {
        lappend strings [list $start $node $members $inner]
    }
}
foreach string $strings {
    lassign $string start finish members inner
    lassign [dict get $resistors [lindex $members 0]] - - body length width
    set total [expr {[llength $members] * $length + [llength $inner] * 70.0 * ($width + 0.006) / (260.0 * $width)}]
    foreach member $members {
        dict unset resistors $member
    }
    dict set resistors [lindex $members 0] [list $start $finish $body $total $width]
    foreach node $inner {
        dict set moved $node $start
    }
}

set merged {}
foreach line $kept {
    if {[regexp -nocase {^x\S+\s+\S+\s+\S+\s+\S+\s+rppd\s} $line]} {
        continue
    }
    if {[regexp -nocase {^(c\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name first second value]} {
        set first [expr {[dict exists $moved $first] ? [dict get $moved $first] : $first}]
        set second [expr {[dict exists $moved $second] ? [dict get $moved $second] : $second}]
        if {$first eq $second} {
            continue
        }
        set line "$name $first $second $value"
    }
    if {[string match -nocase .ends* $line]} {
        dict for {name device} $resistors {
            lassign $device first second body length width
            lappend merged [format "X%s %s %s %s rppd l=%.6gu w=%gu" $name $first $second $body $length $width]
        }
    }
    lappend merged $line
}

set file [open core_extracted.spice w]
puts -nonewline $file [join $merged \n]
close $file
quit -noprompt
