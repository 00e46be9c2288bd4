set top gain_ota
# load reads back an old top cell and paints over it
file delete $top.mag

# device cells, made before units change
# generator w is per finger; every device has its own guard ring, contacted on the left
proc mos {type w l nf} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf viagl 100]
    load $name
    set ring [property FIXED_BBOX]
    return [dict create cell $name type $type w $w l $l nf $nf \
        ring_x [expr {[lindex $ring 2] * 0.005}] ring_y [expr {[lindex $ring 3] * 0.005}]]
}

proc resistor_unit {l} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $l viagl 100]
    load $name
    set ring [property FIXED_BBOX]
    return [dict create cell $name type res l $l \
        ring_x [expr {[lindex $ring 2] * 0.005}] ring_y [expr {[lindex $ring 3] * 0.005}]]
}

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.1 l 22.1]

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

proc plain {nf gate first second} {
    set gates [lrepeat $nf $gate]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $second : $first}]
    }
    return [list $gates $strips]
}

# a run of mirror units closed by dummies, each dummy on the strip beside it
proc closed {nf gate first second} {
    lassign [plain $nf $gate $first $second] gates strips
    return [list [concat dummy $gates dummy] [concat [lindex $strips 0] $strips [lindex $strips end]]]
}

# rows from the top: name, device, gate nets per finger, strip nets, ring net
# the pair's and the load's outer fingers are on first, the high node under
# the miller capacitor, where the dummies' capacitance costs nothing
lassign [group [interleave 3] mirror mirror first mirror VDD] load_gates load_strips
lassign [group [interleave 5] INP INN first mirror tail] pair_gates pair_strips

# the diode between two runs of nine tail units, each run closed by dummies
lassign [closed 9 IB VSS tail] left_gates left_strips
lassign [closed 9 IB tail VSS] right_gates right_strips
set tail_run [mos nfet_01v8 4 2 11]

set rows [list \
    [list [list load [mos pfet_01v8_lvt 9 1 10] $load_gates $load_strips VDD] \
          [list second [mos pfet_01v8_lvt 20 1 4] {*}[plain 4 first VDD OUT] VDD]] \
    [list [list pair [mos nfet_01v8 20 1 14] $pair_gates $pair_strips VSS]] \
    [list [list tail_left $tail_run $left_gates $left_strips VSS] \
          [list diode [mos nfet_01v8 4 2 3] {dummy IB dummy} {VSS VSS IB IB} VSS] \
          [list tail_right $tail_run $right_gates $right_strips VSS]] \
    [list [list zero_r [resistor_unit 0.8] first zero VSS] \
          [list filter_r [mos nfet_01v8 0.5 1.5 1] {*}[plain 1 VDD IB bias] VSS] \
          [list sink [mos nfet_01v8 20 2 4] {*}[plain 4 bias VSS OUT] VSS]] \
]

load $top
units microns
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

proc drop {x y_from y_to} {
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y_to
    via via2 $x $y_to 0.15 0.2
}

# nets run on metal3 lines beside each row and meet on metal4 trunks at the left
set line_pitch 1.0
set trunks {}
set line_y [dict create]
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

# odd strips go up and even strips down; a dummy's outer strip follows the
# strip beside it, which is on the same net
proc side {gates k} {
    set nf [llength $gates]
    if {$k == 0 && [lindex $gates 0] eq "dummy"} {
        set k 1
    } elseif {$k == $nf && [lindex $gates end] eq "dummy"} {
        set k [expr {$nf - 1}]
    }
    expr {$k % 2 ? "up" : "down"}
}

# lines of a row: gates above, drains above, sources and rings below
proc row_lines {row y} {
    set above {}
    set below {}
    set half 0.0
    foreach entry $row {
        lassign $entry name device gates strips ring
        set half [expr {max($half, [dict get $device ring_y] + 0.2)}]
        if {[dict get $device type] eq "res"} {
            # gates and strips hold the top and bottom terminal nets
            lappend above $gates
            lappend below $strips $ring
            continue
        }
        set nets [lsort -unique [lsearch -all -inline -not $gates dummy]]
        if {[llength $nets] == 1} {
            lappend above [lindex $nets 0]
        }
        set k 0
        foreach net $strips {
            if {[side $gates $k] eq "up"} { lappend above $net } else { lappend below $net }
            incr k
        }
        lappend below $ring
    }
    set lines [dict create]
    set k 0
    foreach net [lsort -unique $above] {
        dict set lines up:$net [expr {$y + $half + 0.9 + $k * $::line_pitch}]
        incr k
    }
    set k 0
    foreach net [lsort -unique $below] {
        dict set lines down:$net [expr {$y - $half - 0.9 - $k * $::line_pitch}]
        incr k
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
            dict set bars $gate [list $gy [expr {$x + $rx}]]
        }
    }
    if {[llength $nets] == 1} {
        # one gate net: a bar over the real fingers' top pads, out past the ring
        set first [lsearch -not $gates dummy]
        set last [lsearch -not -all $gates dummy]
        set last [lindex $last end]
        set left [expr {$x + ($first + 0.5 - $nf / 2.0) * $pitch - $half_pad}]
        set gy [expr {$y + $pad + 0.115}]
        if {[lindex $gates end] eq "dummy"} {
            # the last pad is a dummy's, so the gate leaves from the last real finger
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
        set target [dict get $lines [side $gates $k]:$net]
        set sy [expr {$target > $y ? $y + $w / 2.0 - 0.17 : $y - $w / 2.0 + 0.17}]
        via via1 $sx $sy 0.13 0.13
        drop $sx $sy $target
    }
    return $bars
}

# place the resistor; its terminals lie about 2 um above and below its centre
proc resistor {device x y top bottom ring lines} {
    place [dict get $device cell] $x $y
    foreach net [list $top $bottom] side {1 -1} key {up down} {
        set ty [expr {$y + $side * 2.0}]
        via via1 $x $ty 0.13 0.13
        drop $x $ty [dict get $lines $key:$net]
    }
    set ringx [expr {$x - [dict get $device ring_x]}]
    via via1 $ringx $y 0.13 0.13
    drop $ringx $y [dict get $lines down:$ring]
}

# rows, each below the last
set left_edge 2.0
set cursor 0.0
set all_lines {}
set row_end $left_edge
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
    # gate bars stop at their device, so the inputs pass nothing else
    dict for {net bar} $bars {
        lassign $bar gy bar_end
        lappend all_lines [list $net $gy $bar_end]
    }
    set row_end [expr {max($row_end, $x - 2.0)}]
    set cursor [expr {[tcl::mathfunc::min {*}[dict values $lines]] - 1.2}]
}

# capacitor arrays below the rows
# units of 22.1 um: bottom plate metal3 11.98 um and 11.25 um from the centre,
# top plate metal4 from -11.585 to 10.125 and to 10.855, the bottom plate's
# metal4 contact strip on the right from 11.48 to 11.96
set pitch_x 27.0
set pitch_y 25.0
set tops {}

# bottom plates joined in metal3 across every gap and led to their trunk from
# the first unit; top plates joined in metal4 down each column and along a bar
# past one end, which meets its trunk in metal5
proc mim_array {columns rows x0 y0 top bottom bar_side} {
    global mim pitch_x pitch_y all_lines tops
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 + $i * $pitch_x}]
            set y [expr {$y0 - $j * $pitch_y}]
            place $mim $x $y
            if {$i > 0} {
                rect metal3 [expr {$x - $pitch_x + 11.9}] [expr {$y - 2.0}] [expr {$x - 11.9}] [expr {$y + 2.0}]
            }
            if {$j > 0} {
                rect metal3 [expr {$x - 2.0}] [expr {$y + 11.2}] [expr {$x + 2.0}] [expr {$y + $pitch_y - 11.2}]
                rect metal4 [expr {$x - 6.4}] [expr {$y + 10.5}] [expr {$x - 5.6}] [expr {$y + $pitch_y - 10.5}]
            }
        }
        # link from the end unit's top plate to the bar
        set x [expr {$x0 + $i * $pitch_x}]
        if {$bar_side > 0} {
            rect metal4 [expr {$x - 6.4}] [expr {$y0 + 10.5}] [expr {$x - 5.6}] [expr {$y0 + 12.5}]
        } else {
            set y_end [expr {$y0 - ($rows - 1) * $pitch_y}]
            rect metal4 [expr {$x - 6.4}] [expr {$y_end - 12.5}] [expr {$x - 5.6}] [expr {$y_end - 10.5}]
        }
    }
    set bar_y [expr {$bar_side > 0 ? $y0 + 12.6 : $y0 - ($rows - 1) * $pitch_y - 12.6}]
    # the via keeps 1.34 um from the mimcap (capm.11)
    set via_x [expr {$x0 - 14.5}]
    rect metal4 [expr {$via_x - 0.6}] [expr {$bar_y - 0.6}] [expr {$x0 + ($columns - 1) * $pitch_x - 5.6}] [expr {$bar_y + 0.6}]
    via via4 $via_x $bar_y 0.59 0.59
    lappend tops [list $top $bar_y $via_x]
    lappend all_lines [list $bottom $y0 [expr {$x0 - 11.5}]]
}

set miller_x [expr {$left_edge + 14.5}]
set miller_y [expr {$cursor - 13.6 - 1.0}]
mim_array 3 3 $miller_x $miller_y zero OUT 1
set filter_y [expr {$miller_y - 2 * $pitch_y - 27.0}]
mim_array 4 2 $miller_x $filter_y bias VSS -1

# trunks, one per net, left of the rows
# the inputs lie next to the rows and OUT farthest out, so their lines cross no
# trunk of the other. VSS runs between bias and OUT, since a kick from OUT on the
# sink's filtered gate lasts into the next frame
set order {INN INP tail IB mirror VDD bias VSS first zero OUT}
set nets [lsort -unique [lmap line $all_lines {lindex $line 0}]]
if {[lsort $order] ne $nets} {
    error "trunk order [lsort $order] does not cover the nets $nets"
}
set trunk_x [dict create]
set k 0
foreach net $order {
    dict set trunk_x $net [expr {$left_edge - 3.0 - $k * 2.4}]
    incr k
}
foreach line $all_lines {
    lassign $line net ly lend
    set tx [dict get $trunk_x $net]
    rect metal3 [expr {$tx - 0.6}] [expr {$ly - 0.25}] $lend [expr {$ly + 0.25}]
    via via3 $tx $ly 0.4 0.25
    span $net $ly
}
foreach line $tops {
    lassign $line net ly lend
    set tx [dict get $trunk_x $net]
    rect metal5 [expr {$tx - 0.8}] [expr {$ly - 0.8}] [expr {$lend + 0.8}] [expr {$ly + 0.8}]
    via via4 $tx $ly 0.59 0.59
    span $net $ly
}

# trunks and ports
dict for {net x} $trunk_x {
    lassign [dict get $spans $net] low high
    rect metal4 [expr {$x - 0.6}] [expr {$low - 0.6}] [expr {$x + 0.6}] [expr {$high + 0.6}]
}
# inner nets are labelled too, so the extracted netlist keeps the schematic's names
dict for {net x} $trunk_x {
    lassign [dict get $spans $net] low high
    pin $net metal4 $x [expr {$high + 0.3}]
}

finish $top
quit -noprompt
