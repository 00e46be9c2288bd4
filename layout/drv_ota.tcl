set top drv_ota
# load reads back an old top cell and paints over it
file delete $top.mag

# device cells, made before units change
# generator w is per finger; every device has its own guard ring, contacted on the left
proc cell_box {name} {
    load $name
    set ring [property FIXED_BBOX]
    list ring_x [expr {[lindex $ring 2] * 0.005}] ring_y [expr {[lindex $ring 3] * 0.005}]
}

proc mos {type w l nf} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf viagl 100]
    dict create cell $name type $type w $w l $l nf $nf {*}[cell_box $name]
}

# segments: straight units side by side, in series by straps at alternate ends
proc resistor_cell {type l {segments 1}} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type l $l nx $segments viagl 100]
    dict create cell $name type res l $l segments $segments tip [expr {$l / 2.0 + 1.0}] {*}[cell_box $name]
}

# a pair of units: ring_x and ring_y are half its extent with the exits on its left
proc mim_cell {size} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    dict create cell $name type mim size $size ring_x [expr {$size + 5.16}] ring_y [expr {$size / 2.0 + 1.5}]
}

# input pair in two-finger units, A B B A over and over: a unit's fingers
# share its drain and neighbouring units share the tail, so both ends are
# tail strips and the dummy fingers there sit on the tail, off d1 and d2
proc paired {pattern gate_a gate_b drain_a drain_b source} {
    set gates dummy
    set strips [list $source $source]
    foreach unit $pattern {
        set gate [expr {$unit eq "A" ? $gate_a : $gate_b}]
        lappend gates $gate $gate
        lappend strips [expr {$unit eq "A" ? $drain_a : $drain_b}] $source
    }
    lappend gates dummy
    lappend strips $source
    return [list $gates $strips]
}

# strips alternate between two nets
proc bare {nf gate first second} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $second : $first}]
    }
    return [list [lrepeat $nf $gate] $strips]
}

# fingers of one device, closed at each end by a dummy on the net of the strip beside it
proc plain {nf gate first second} {
    lassign [bare $nf $gate $first $second] gates strips
    return [list [concat dummy $gates dummy] [concat [lindex $strips 0] $strips [lindex $strips end]]]
}

# rows from the top: name, device, gate nets per finger (a resistor's top
# terminal, a capacitor's top plate), strip nets (bottom terminal or plate), ring net
lassign [paired [lrepeat 4 A B B A] INN INP d1 d2 tail] pair_gates pair_strips
# the mirror halves go without dummy fingers: on the drain side they would hang
# their gates on d1 and d2. Each half sits alone in its ring, so all four see
# the same edges
set mirror [mos nfet_01v8_lvt 8 1 1]
set degeneration [resistor_cell res_high_po_0p69 4.5]
# the 100 um filter resistor as four straight 25 um segments in series, which
# lvs merges back; their extra contacts add 1.6 % to it
set filter [resistor_cell res_high_po_0p35 25 4]
set rows [list \
    [list [list tail [mos pfet_01v8 4 1 18] {*}[plain 16 pb VDD tail] VDD] \
          [list pmos_diode [mos pfet_01v8 4 1 3] {*}[plain 1 pb VDD pb] VDD] \
          [list output_source [mos pfet_01v8 4 1 32] {*}[plain 30 bias VDD OUT] VDD]] \
    [list [list pair [mos pfet_01v8_lvt 5 1 [llength $pair_gates]] $pair_gates $pair_strips VDD] \
          [list diode [mos nfet_01v8 2 2 3] {*}[plain 1 IB VSS IB] VSS] \
          [list diode_copy [mos nfet_01v8 2 2 3] {*}[plain 1 IB VSS pb] VSS]] \
    [list [list mirror_3a $mirror {*}[bare 1 d1 s3 d1] VSS] \
          [list mirror_4a $mirror {*}[bare 1 d1 s4 d2] VSS] \
          [list degeneration_3 $degeneration s3 VSS VSS] \
          [list degeneration_4 $degeneration s4 VSS VSS] \
          [list mirror_4b $mirror {*}[bare 1 d1 s4 d2] VSS] \
          [list mirror_3b $mirror {*}[bare 1 d1 s3 d1] VSS] \
          [list second [mos nfet_01v8 6 1.5 17] {*}[plain 15 d2 VSS OUT] VSS]] \
    [list [list filter_c [mim_cell 22.1] VDD bias VSS] \
          [list zero [resistor_cell res_high_po_1p41 6] d2 z VSS] \
          [list filter_r $filter pb bias VSS]] \
    [list [list miller [mim_cell 30.8] z OUT VSS]] \
]

load $top
units microns
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# each line ends at the last drop onto it
set reach [dict create]
proc drop {x y_from y_to} {
    global reach
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y_to
    via via2 $x $y_to 0.15 0.2
    if {![dict exists $reach $y_to] || $x > [dict get $reach $y_to]} {
        dict set reach $y_to $x
    }
}

# lines and trunks in this order from the devices outward, so that d1 and d2
# never lie side by side
set order {d2 VSS d1 tail INN INP z OUT VDD pb bias IB s3 s4}
proc arrange {nets} {
    lsort -command {apply {{a b} {expr {[lsearch $::order $a] - [lsearch $::order $b]}}}} [lsort -unique $nets]
}

# nets run on metal3 lines beside each row and meet on metal4 trunks at the
# left; OUT gets wide lines and a wide trunk, since it drives the 5 pF load
set wide [dict create OUT 0.6]
proc half_width {net} {
    expr {[dict exists $::wide $net] ? [dict get $::wide $net] : 0.25}
}
set spans [dict create]
proc span {net y} {
    global spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

proc pad_offset {device} {
    expr {[string match pfet* [dict get $device type]] ? 0.205 : 0.16}
}

# lines of a row, 0.5 um apart: gates and odd strips above, even strips and rings below
proc row_lines {row y} {
    set above {}
    set below {}
    set half 0.0
    foreach entry $row {
        lassign $entry name device gates strips ring
        set half [expr {max($half, [dict get $device ring_y] + 0.2)}]
        switch [dict get $device type] {
            mim { continue }
            res {
                lappend above $gates
                if {[dict get $device segments] % 2} {
                    lappend below $strips
                } else {
                    lappend above $strips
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
            if {$k % 2} { lappend above $net } else { lappend below $net }
            incr k
        }
        lappend below $ring
    }
    set lines [dict create]
    foreach side {1 -1} key {up down} nets [list $above $below] {
        set edge [expr {$y + $side * ($half + 0.65)}]
        foreach net [arrange $nets] {
            set hw [half_width $net]
            dict set lines $key:$net [expr {$edge + $side * $hw}]
            set edge [expr {$edge + $side * (2 * $hw + 0.5)}]
        }
    }
    return $lines
}

# place one device and tie its fingers, strips and ring to the row lines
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
            dict set bars $gate $gy
        }
    }
    if {[llength $nets] == 1} {
        # one gate net: a bar over the real fingers' top pads, out from the last one
        set first [lsearch -not $gates dummy]
        set last [lindex [lsearch -not -all $gates dummy] end]
        set left [expr {$x + ($first + 0.5 - $nf / 2.0) * $pitch - $half_pad}]
        set gy [expr {$y + $pad + 0.115}]
        set gx [expr {$x + ($last + 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 $left [expr {$y + $pad}] [expr {$gx + $half_pad}] [expr {$y + $pad + 0.23}]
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
        set target [dict get $lines [expr {$k % 2 ? "up" : "down"}]:$net]
        set sy [expr {$target > $y ? $y + $w / 2.0 - 0.17 : $y - $w / 2.0 + 0.17}]
        via via1 $sx $sy 0.13 0.13
        drop $sx $sy $target
    }
    return $bars
}

# place a resistor: its segments run from the first terminal at the top down
# and up again, joined by metal1 straps at alternate ends
proc resistor {device x y first last ring lines} {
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
        drop $tx $ty [dict get $lines [expr {$offset > 0 ? "up" : "down"}]:$net]
    }
    set ringx [expr {$x - [dict get $device ring_x]}]
    via via1 $ringx $y 0.13 0.13
    drop $ringx $y [dict get $lines down:$ring]
}

# a pair of capacitors: bottom plates joined across their gap, top plates by
# metal4 above them. The pair leaves on the left of its first unit, the bottom
# plate in metal3 and the top plate by a metal4 stub to a via3 beside the unit,
# 1.34 um clear of the mimcap
proc capacitors {device left y top bottom} {
    set size [dict get $device size]
    set plate [expr {$size / 2.0 + 0.93}]
    set first [expr {$left + 2.6 + $plate}]
    set second [expr {$first + 2 * $plate + 4.0}]
    place [dict get $device cell] $first $y
    place [dict get $device cell] $second $y
    rect metal3 [expr {$first + $plate - 0.2}] [expr {$y - 1.0}] [expr {$second - $plate + 0.2}] [expr {$y + 1.0}]
    set bridge [expr {$y + $size / 2.0 + 1.0}]
    foreach cx [list $first $second] {
        rect metal4 [expr {$cx - 2.5}] [expr {$y + $size / 2.0 - 0.8}] [expr {$cx - 1.5}] [expr {$bridge + 0.3}]
    }
    rect metal4 [expr {$first - 2.5}] [expr {$bridge - 0.3}] [expr {$second - 1.5}] [expr {$bridge + 0.3}]

    set vx [expr {$first - $plate - 1.9}]
    set ty [expr {$y + $size / 4.0}]
    rect metal4 [expr {$vx - 0.6}] [expr {$ty - 0.5}] [expr {$first - $size / 2.0}] [expr {$ty + 0.5}]
    via via3 $vx $ty 0.4 0.25
    set by [expr {$y - $size / 4.0}]
    return [list [list $top $ty [expr {$vx + 0.6}]] [list $bottom $by [expr {$first - $plate + 0.5}]]]
}

# rows, each below the last
set left_edge 2.0
set cursor 0.0
set all_lines {}
foreach row $rows {
    set probe [row_lines $row 0.0]
    set top_line [expr {[dict size $probe] ? [tcl::mathfunc::max 0.0 {*}[dict values $probe]] : 0.0}]
    set half 0.0
    foreach entry $row {
        set half [expr {max($half, [dict get [lindex $entry 1] ring_y] + 0.2)}]
    }
    set y [expr {$cursor - max($top_line, $half) - 1.2}]
    set lines [row_lines $row $y]
    set x $left_edge
    foreach entry $row {
        lassign $entry name device gates strips ring
        switch [dict get $device type] {
            mim {
                lappend all_lines {*}[capacitors $device $x $y $gates $strips]
                set x [expr {$x + 2 * [dict get $device ring_x] + 3.0}]
                continue
            }
            res {
                set x [expr {$x + [dict get $device ring_x]}]
                resistor $device $x $y $gates $strips $ring $lines
            }
            default {
                set x [expr {$x + [dict get $device ring_x]}]
                # gate bars stop at the device, clear of its neighbours
                dict for {net gy} [transistor $device $x $y $gates $strips $ring $lines] {
                    lappend all_lines [list $net $gy [expr {$x + [dict get $device ring_x]}]]
                }
            }
        }
        set x [expr {$x + [dict get $device ring_x] + 3.0}]
    }
    dict for {key ly} $lines {
        lappend all_lines [list [lindex [split $key :] 1] $ly [expr {[dict get $reach $ly] + 0.5}]]
    }
    set low [expr {$y - $half}]
    if {[dict size $lines]} {
        set low [expr {min($low, [tcl::mathfunc::min {*}[dict values $lines]] - 0.6)}]
    }
    set cursor [expr {$low - 1.2}]
}

# trunks, one per net, left of the rows
set nets [arrange [lmap line $all_lines {lindex $line 0}]]
set trunk_x [dict create]
set edge [expr {$left_edge - 2.4}]
foreach net $nets {
    set hw [expr {2.4 * [half_width $net]}]
    dict set trunk_x $net [expr {$edge - $hw}]
    set edge [expr {$edge - 2 * $hw - 1.2}]
}
foreach line $all_lines {
    lassign $line net ly lend
    set tx [dict get $trunk_x $net]
    set hw [half_width $net]
    rect metal3 [expr {$tx - 0.6}] [expr {$ly - $hw}] $lend [expr {$ly + $hw}]
    via via3 $tx $ly 0.4 0.25
    span $net $ly
}

# trunks and ports
# inner nets are labelled too, so the extracted netlist keeps the schematic's names
dict for {net x} $trunk_x {
    lassign [dict get $spans $net] low high
    set hw [expr {2.4 * [half_width $net]}]
    rect metal4 [expr {$x - $hw}] [expr {$low - 0.6}] [expr {$x + $hw}] [expr {$high + 0.6}]
    pin $net metal4 $x [expr {$high + 0.3}]
}

finish $top
quit -noprompt
