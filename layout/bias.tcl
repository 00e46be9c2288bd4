set top bias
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

# a cascode closed by dummies on its source strips
proc closed {nf gate source drain} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return [list [concat dummy [lrepeat $nf $gate] dummy] [concat $source $strips $source]]
}

# rows from the top: name, device, gate nets per finger, strip nets, ring net
# a single finger has no strip to share with another unit's drain, so the
# units go two to a device, back to back on the supply strip, each with a
# dummy on its drain; the reference xmt sits second of the four
set units [mos pfet_01v8 4 2 4]
set cascode [mos pfet_01v8 8 0.5 6]
set rows [list \
    [list [list units_a $units {dummy IBIAS IBIAS dummy} {s1 s1 VDD in in} VDD] \
          [list units_b $units {dummy IBIAS IBIAS dummy} {s2 s2 VDD s3 s3} VDD]] \
    [list [list cascode_1 $cascode {*}[closed 4 IBIAS s1 IB_CTIA] VDD] \
          [list cascode_0 $cascode {*}[closed 4 IBIAS in IBIAS] VDD] \
          [list cascode_2 $cascode {*}[closed 4 IBIAS s2 IB_GAIN] VDD] \
          [list cascode_3 $cascode {*}[closed 4 IBIAS s3 IB_DRV] VDD]] \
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

# lines of a row: gates above, strips by side, rings below
proc row_lines {row y} {
    set above {}
    set below {}
    set half 0.0
    foreach entry $row {
        lassign $entry name device gates strips ring
        set half [expr {max($half, [dict get $device ring_y] + 0.2)}]
        lappend above [lindex [lsearch -all -inline -not $gates dummy] 0]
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
    set pad [expr {$w / 2.0 + 0.205}]
    set half_pad [expr {max(($l - 0.04) / 2.0, 0.145)}]

    # dummies: gate tied to the outer strip, so all their terminals are one net
    foreach f [list 0 [expr {$nf - 1}]] {
        set fx [expr {$x + ($f + 0.5 - $nf / 2.0) * $pitch}]
        set sx [expr {$f == 0 ? $fx - $pitch / 2.0 : $fx + $pitch / 2.0}]
        rect metal1 $sx [expr {$y + $pad}] [expr {$fx + ($f == 0 ? 1 : -1) * $half_pad}] [expr {$y + $pad + 0.23}]
        rect metal1 [expr {$sx - 0.115}] [expr {$y + $w / 2.0 - 0.2}] [expr {$sx + 0.115}] [expr {$y + $pad + 0.23}]
    }

    # gate: a bar over the real fingers' top pads, leaving from the last one
    set left [expr {$x + (1.5 - $nf / 2.0) * $pitch - $half_pad}]
    set gx [expr {$x + ($nf - 1.5 - $nf / 2.0) * $pitch}]
    set gy [expr {$y + $pad + 0.115}]
    rect metal1 $left [expr {$y + $pad}] [expr {$gx + $half_pad}] [expr {$y + $pad + 0.23}]
    rect metal1 [expr {$gx - 0.16}] [expr {$gy - 0.16}] [expr {$gx + 0.16}] [expr {$gy + 0.16}]
    via via1 $gx $gy 0.13 0.13
    drop $gx $gy [dict get $lines up:[lindex $gates 1]]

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
}

# rows, each below the last
set left_edge 2.0
set cursor 0.0
set all_lines {}
foreach row $rows {
    set probe [row_lines $row 0.0]
    set y [expr {$cursor - [tcl::mathfunc::max {*}[dict values $probe]] - 1.2}]
    set lines [row_lines $row $y]
    set x $left_edge
    foreach entry $row {
        lassign $entry name device gates strips ring
        set x [expr {$x + [dict get $device ring_x]}]
        transistor $device $x $y $gates $strips $ring $lines
        set x [expr {$x + [dict get $device ring_x] + 3.0}]
    }
    dict for {key ly} $lines {
        lappend all_lines [list [lindex [split $key :] 1] $ly [expr {$x - 2.0}]]
    }
    set cursor [expr {[tcl::mathfunc::min {*}[dict values $lines]] - 1.2}]
}

# substrate tap on VSS below the rows
set tap_y [expr {$cursor - 0.5}]
set tap_end [expr {$left_edge + 8.0}]
rect psubdiff [expr {$left_edge - 0.12}] [expr {$tap_y - 0.085}] [expr {$tap_end + 0.12}] [expr {$tap_y + 0.085}]
rect psubdiffcont $left_edge [expr {$tap_y - 0.085}] $tap_end [expr {$tap_y + 0.085}]
rect locali [expr {$left_edge - 0.08}] [expr {$tap_y - 0.085}] [expr {$tap_end + 0.08}] [expr {$tap_y + 0.085}]
rect viali $left_edge [expr {$tap_y - 0.085}] $tap_end [expr {$tap_y + 0.085}]
rect metal1 [expr {$left_edge - 0.06}] [expr {$tap_y - 0.115}] [expr {$tap_end + 0.06}] [expr {$tap_y + 0.115}]
via via1 $tap_end $tap_y 0.13 0.13
via via2 $tap_end $tap_y 0.15 0.2
lappend all_lines [list VSS $tap_y [expr {$tap_end + 0.3}]]

# trunks, one per net, left of the rows; the outputs outermost
set order {VSS VDD IBIAS in s1 s2 s3 IB_CTIA IB_GAIN IB_DRV}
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
