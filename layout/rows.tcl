# a dummy's outer strip alternates like any other strip, or follows the strip beside it
set dummy_strips alternate
# a device with one gate net leaves past its ring, or from its last real finger
set gate_exit ring
# lines from the devices outward in this order, else sorted by name
set line_order {}
# half widths of the lines wider than 0.5 um
set wide [dict create]
set line_pitch 1.0
# resistor terminals marked ~, joined to the neighbouring unit later
set straps [dict create]

# segments: straight units side by side, in series by straps at alternate ends
proc resistor_cell {type l {segments 1}} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type l $l nx $segments viagl 100]
    dict create cell $name type res l $l segments $segments tip [expr {$l / 2.0 + 1.0}] {*}[cell_box $name]
}

# interdigitated finger order: a single finger of A at each end and pairs
# between them alternating B and A, mirror symmetric, so both devices share
# one centroid; a dummy finger closes each end
proc interleave {pairs} {
    set order {dummy A}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set name [expr {$pair % 2 ? "A" : "B"}]
        lappend order $name $name
    }
    lappend order A dummy
    return $order
}

# gate and strip nets of an interdigitated group: A and B share the source,
# a strip between two fingers of one device is its drain
proc group {order gate_a gate_b drain_a drain_b source} {
    set names [dict create A $gate_a B $gate_b dummy dummy]
    set drains [dict create A $drain_a B $drain_b]
    set gates [lmap finger $order {dict get $names $finger}]
    set count [llength $order]
    set strips {}
    for {set k 1} {$k < $count} {incr k} {
        set left [lindex $order [expr {$k - 1}]]
        set right [lindex $order $k]
        if {$left eq "dummy"} { set left $right }
        if {$right eq "dummy"} { set right $left }
        lappend strips [expr {$left eq $right ? [dict get $drains $left] : $source}]
    }
    # outer strips of the dummies
    return [list $gates [concat [lindex $strips 0] $strips [lindex $strips end]]]
}

# fingers of one device, strips alternating between two nets
proc plain {nf gate first second} {
    set gates [lrepeat $nf $gate]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $second : $first}]
    }
    return [list $gates $strips]
}

# the same, closed at each end by a dummy on the net of the strip beside it
proc closed {nf gate first second} {
    lassign [plain $nf $gate $first $second] gates strips
    return [list [concat dummy $gates dummy] [concat [lindex $strips 0] $strips [lindex $strips end]]]
}

# odd strips go up and even strips down
proc strip_side {gates k} {
    if {$::dummy_strips eq "follow"} {
        set nf [llength $gates]
        if {$k == 0 && [lindex $gates 0] eq "dummy"} {
            set k 1
        } elseif {$k == $nf && [lindex $gates end] eq "dummy"} {
            set k [expr {$nf - 1}]
        }
    }
    expr {$k % 2 ? "up" : "down"}
}

proc arrange {nets} {
    if {![llength $::line_order]} {
        return [lsort -unique $nets]
    }
    lsort -command {apply {{a b} {expr {[lsearch $::line_order $a] - [lsearch $::line_order $b]}}}} [lsort -unique $nets]
}

proc half_width {net} {
    expr {[dict exists $::wide $net] ? [dict get $::wide $net] : 0.25}
}

# nets of a row's lines: gates and odd strips above, even strips and rings
# below. A resistor's first terminal is above and its last on the side where
# its segments end; a capacitor has no lines
proc row_nets {row} {
    set above {}
    set below {}
    set half 0.0
    foreach entry $row {
        lassign $entry name device gates strips ring
        set half [expr {max($half, [dict get $device ring_y] + 0.2)}]
        switch [dict get $device type] {
            mim { continue }
            res {
                if {![string match ~* $gates]} { lappend above $gates }
                if {![string match ~* $strips]} {
                    if {[dict get $device segments] % 2} { lappend below $strips } else { lappend above $strips }
                }
                lappend below $ring
                continue
            }
        }
        set nets [lsort -unique [lsearch -all -inline -not $gates dummy]]
        if {[llength $nets] == 1} {
            lappend above [lindex $nets 0]
        }
        set k 0
        foreach net $strips {
            if {[strip_side $gates $k] eq "up"} { lappend above $net } else { lappend below $net }
            incr k
        }
        lappend below $ring
    }
    return [list $half $above $below]
}

# lines of a row at height y, keyed up:NET and down:NET
proc row_lines {row y} {
    lassign [row_nets $row] half above below
    set lines [dict create]
    foreach side {1 -1} key {up down} nets [list $above $below] {
        set edge [expr {$y + $side * ($half + 0.65)}]
        foreach net [arrange $nets] {
            set hw [half_width $net]
            dict set lines $key:$net [expr {$edge + $side * $hw}]
            set edge [expr {$edge + $side * (2 * $hw + $::line_pitch - 0.5)}]
        }
    }
    return $lines
}

# place one device and tie its fingers, strips and ring to the row lines;
# returns the bars of a split gate as NET {y right_end}
proc transistor {device x y gates strips ring lines} {
    set w [dict get $device w]
    set l [dict get $device l]
    set nf [dict get $device nf]
    set rx [dict get $device ring_x]
    place [dict get $device cell] $x $y
    set pitch [expr {$l + 0.29}]
    set pad [expr {$w / 2.0 + [pad_offset $device]}]
    set half_pad [expr {max(($l - 0.04) / 2.0, 0.145)}]
    set nets [lsort -unique [lsearch -all -inline -not $gates dummy]]
    set bars {}

    for {set f 0} {$f < $nf} {incr f} {
        set fx [expr {$x + ($f + 0.5 - $nf / 2.0) * $pitch}]
        set gate [lindex $gates $f]
        if {$gate eq "dummy"} {
            # dummy: gate tied to its outer strip, so all its terminals are one net
            set sx [expr {$f == 0 ? $fx - $pitch / 2.0 : $fx + $pitch / 2.0}]
            rect metal1 $sx [expr {$y + $pad}] [expr {$fx + ($f == 0 ? 1 : -1) * $half_pad}] [expr {$y + $pad + 0.23}]
            rect metal1 [expr {$sx - 0.115}] [expr {$y + $w / 2.0 - 0.2}] [expr {$sx + 0.115}] [expr {$y + $pad + 0.23}]
        } elseif {[llength $nets] == 2} {
            # two gate nets: the first is taken from the top pads, the second from the bottom
            set side [expr {$gate eq [lindex $nets 0] ? 1 : -1}]
            set gy [expr {$y + $side * ($pad + 0.16)}]
            rect metal1 [expr {$fx - $half_pad}] [expr {$y + $side * $pad}] [expr {$fx + $half_pad}] [expr {$y + $side * ($pad + 0.32)}]
            via via1 $fx $gy 0.13 0.13
            via via2 $fx $gy 0.15 0.15
            dict set bars $gate [list $gy [expr {$x + $rx}]]
        }
    }
    if {[llength $nets] == 1} {
        # one gate net: a bar over the real fingers' top pads
        set first [lsearch -not $gates dummy]
        set last [lindex [lsearch -not -all $gates dummy] end]
        set left [expr {$x + ($first + 0.5 - $nf / 2.0) * $pitch - $half_pad}]
        set gy [expr {$y + $pad + 0.115}]
        if {$::gate_exit eq "finger" || [lindex $gates end] eq "dummy"} {
            set gx [expr {$x + ($last + 0.5 - $nf / 2.0) * $pitch}]
            rect metal1 $left [expr {$y + $pad}] [expr {$gx + $half_pad}] [expr {$y + $pad + 0.23}]
        } else {
            set gx [expr {$x + $rx + 0.6}]
            rect metal1 $left [expr {$y + $pad}] [expr {$x + $rx + 0.76}] [expr {$y + $pad + 0.23}]
        }
        rect metal1 [expr {$gx - 0.16}] [expr {$gy - 0.16}] [expr {$gx + 0.16}] [expr {$gy + 0.16}]
        via via1 $gx $gy 0.13 0.13
        drop $gx $gy [dict get $lines up:[lindex $nets 0]]
    }

    # guard ring
    set ringx [expr {$x - $rx}]
    via via1 $ringx $y 0.13 0.13
    drop $ringx $y [dict get $lines down:$ring]

    # source and drain strips
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [lindex $strips $k]
        set target [dict get $lines [strip_side $gates $k]:$net]
        set sy [expr {$target > $y ? $y + $w / 2.0 - 0.17 : $y - $w / 2.0 + 0.17}]
        via via1 $sx $sy 0.13 0.13
        drop $sx $sy $target
    }
    return $bars
}

# place a resistor: its segments run from the first terminal at the top down
# and up again, joined by metal1 straps at alternate ends
proc resistor {device x y first last ring lines} {
    global straps
    place [dict get $device cell] $x $y
    set tip [dict get $device tip]
    set count [dict get $device segments]
    set pitch 0.83
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 ? 1 : -1}]
        set x1 [expr {$x + ($k - ($count - 1) / 2.0) * $pitch - 0.125}]
        set ty [expr {$y + $side * $tip}]
        rect metal1 $x1 [expr {$ty - 0.3}] [expr {$x1 + $pitch + 0.25}] [expr {$ty + 0.3}]
    }
    set ends [list [expr {$x - ($count - 1) / 2.0 * $pitch}] $y $tip $first \
        [expr {$x + ($count - 1) / 2.0 * $pitch}] $y [expr {$count % 2 ? -$tip : $tip}] $last]
    foreach {tx ty offset net} $ends {
        set ty [expr {$ty + $offset}]
        via via1 $tx $ty 0.13 0.13
        if {[string match ~* $net]} {
            via via2 $tx $ty 0.15 0.15
            dict lappend straps $net [list $tx $ty]
        } else {
            drop $tx $ty [dict get $lines [expr {$offset > 0 ? "up" : "down"}]:$net]
        }
    }
    set ringx [expr {$x - [dict get $device ring_x]}]
    via via1 $ringx $y 0.13 0.13
    drop $ringx $y [dict get $lines down:$ring]
}

# rows from the top, each below the last, from left_edge rightward; their lines
# go to all_lines and the cursor ends under the last row. A split gate's bars
# run to the end of the row, or stop at the device where bar_end is device
set bar_end row
proc place_rows {rows} {
    global left_edge cursor all_lines bar_end
    foreach row $rows {
        set probe [row_lines $row 0.0]
        set y [expr {$cursor - [tcl::mathfunc::max {*}[dict values $probe]] - 1.2}]
        set lines [row_lines $row $y]
        set x $left_edge
        set bars {}
        foreach entry $row {
            lassign $entry name device gates strips ring
            set x [expr {$x + [dict get $device ring_x]}]
            if {[dict get $device type] eq "res"} {
                resistor $device $x $y $gates $strips $ring $lines
            } else {
                set bars [dict merge $bars [transistor $device $x $y $gates $strips $ring $lines]]
            }
            set x [expr {$x + [dict get $device ring_x] + 3.0}]
        }
        dict for {key ly} $lines {
            lappend all_lines [list [lindex [split $key :] 1] $ly [expr {$x - 2.0}]]
        }
        dict for {net bar} $bars {
            lassign $bar gy end
            lappend all_lines [list $net $gy [expr {$bar_end eq "device" ? $end : $x - 2.0}]]
        }
        set cursor [expr {[tcl::mathfunc::min {*}[dict values $lines]] - 1.2}]
    }
}

# trunks on metal4 left of the rows, the first nearest; each line runs on
# metal3 from its trunk to its end. Wide nets get wide trunks
proc trunks {order lines} {
    global left_edge
    set nets [lsort -unique [lmap line $lines {lindex $line 0}]]
    if {[lsort $order] ne $nets} {
        error "trunk order [lsort $order] does not cover the nets $nets"
    }
    set trunk_x [dict create]
    set edge [expr {$left_edge - 2.4}]
    foreach net $order {
        set hw [expr {2.4 * [half_width $net]}]
        dict set trunk_x $net [expr {$edge - $hw}]
        set edge [expr {$edge - 2 * $hw - 1.2}]
    }
    foreach line $lines {
        lassign $line net ly lend
        set tx [dict get $trunk_x $net]
        set hw [half_width $net]
        rect metal3 [expr {$tx - 0.6}] [expr {$ly - $hw}] $lend [expr {$ly + $hw}]
        via via3 $tx $ly 0.4 0.25
        span $net $ly
    }
    return $trunk_x
}

# trunks from their lowest line to their highest, and ports. Inner nets are
# labelled too, so the extracted netlist keeps the schematic's names
proc trunk_bars {trunk_x} {
    global spans
    dict for {net x} $trunk_x {
        lassign [dict get $spans $net] low high
        set hw [expr {2.4 * [half_width $net]}]
        rect metal4 [expr {$x - $hw}] [expr {$low - 0.6}] [expr {$x + $hw}] [expr {$high + 0.6}]
        pin $net metal4 $x [expr {$high + 0.3}]
    }
}
