set top ctia_ota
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
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l $l viagl 100]
    load $name
    set ring [property FIXED_BBOX]
    return [dict create cell $name type res l $l \
        ring_x [expr {[lindex $ring 2] * 0.005}] ring_y [expr {[lindex $ring 3] * 0.005}]]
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

# rows from the top: name, device, gate nets per finger, strip nets, ring net
set pair_order [interleave 19]
set source_order [interleave 1]
lassign [group $pair_order INP INN fold1 fold2 tail] pair_gates pair_strips
lassign [group $source_order mirror mirror top1 top2 VDD] source_gates source_strips

proc plain {nf gate first second} {
    set gates [lrepeat $nf $gate]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $second : $first}]
    }
    return [list $gates $strips]
}

# one half of a sink, sources at both ends, closed by dummies on the source
proc half {nf gate source drain} {
    set gates [concat dummy [lrepeat $nf $gate] dummy]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return [list $gates [concat $source $strips $source]]
}

# resistor units: top and bottom terminal nets; a net marked ~ joins the
# neighbouring unit by a local strap instead of a row line
set diode_chain {
    nbias_deg ~c1 ~c2 ~c1 ~c2 ~c3 ~c4 ~c3 ~c4 ~c5 nbias_deg6 ~c5
    nbias_deg6 ~c7 ~c8 ~c7 ~c8 ~c9 ~c10 ~c9 ~c10 ~c11 ~c12 ~c11 ~c12 VSS
}
set unit [resistor_unit 1.4]
set resistors {}
foreach {upper lower} [lrange $diode_chain 0 11] {
    lappend resistors [list nbias_deg $unit $upper $lower VSS]
}
# the sinks' units in common centroid between the diode's
lappend resistors [list sink_deg_1a $unit deg1 deg1m VSS] [list sink_deg_2a $unit deg2 ~deg2m VSS] \
    [list sink_deg_2b $unit VSS ~deg2m VSS] [list sink_deg_1b $unit VSS deg1m VSS]
foreach {upper lower} [lrange $diode_chain 12 end] {
    lappend resistors [list nbias_deg $unit $upper $lower VSS]
}

set sink [mos nfet_01v8 22.75 4 6]
set rows [list \
    [list [list filter [mos pfet_01v8 20 20 4] {*}[plain 4 ptail VDD VDD] VDD]] \
    [list [list tail [mos pfet_01v8 4 2 21] {*}[plain 21 ptail VDD tail] VDD]] \
    [list [list pair [mos pfet_01v8_lvt 10 0.6 [llength $pair_order]] $pair_gates $pair_strips tail]] \
    [list [list sources [mos pfet_01v8_lvt 4 2 [llength $source_order]] $source_gates $source_strips VDD] \
          [list cascode_p1 [mos pfet_01v8 4 1 8] {*}[plain 8 pcas top1 mirror] VDD] \
          [list cascode_p2 [mos pfet_01v8 4 1 8] {*}[plain 8 pcas top2 OUT] VDD]] \
    [list [list pbias [mos pfet_01v8 4 2 1] {*}[plain 1 pbias VDD pbias] VDD] \
          [list ncas_source [mos pfet_01v8 4 2 1] {*}[plain 1 pbias VDD ncas] VDD] \
          [list pcas_diode [mos pfet_01v8 2 2 1] {*}[plain 1 pcas VDD pcas] VDD] \
          [list nbias_source [mos pfet_01v8 4 2 2] {*}[plain 2 ptail VDD nbias] VDD]] \
    [list [list diode [mos nfet_01v8 4 8 1] {*}[plain 1 IB VSS IB] VSS] \
          [list pbias_sink [mos nfet_01v8 4 8 1] {*}[plain 1 IB VSS pbias] VSS] \
          [list pcas_sink [mos nfet_01v8 4 8 1] {*}[plain 1 IB VSS pcas] VSS] \
          [list ncas_diode [mos nfet_01v8 1.15 4 1] {*}[plain 1 ncas VSS ncas] VSS] \
          [list filter_r [mos nfet_01v8 0.5 20 1] {*}[plain 1 VDD pbias ptail] VSS] \
          [list nbias_diode [mos nfet_01v8 7 4 4] {*}[plain 4 nbias nbias_deg nbias] VSS]] \
    [list [list cascode_n1 [mos nfet_01v8 4 0.75 4] {*}[plain 4 ncas fold1 mirror] VSS] \
          [list cascode_n2 [mos nfet_01v8 4 0.75 4] {*}[plain 4 ncas fold2 OUT] VSS]] \
    [list [list sink_1a $sink {*}[half 4 nbias deg1 fold1] VSS] \
          [list sink_2a $sink {*}[half 4 nbias deg2 fold2] VSS] \
          [list sink_2b $sink {*}[half 4 nbias deg2 fold2] VSS] \
          [list sink_1b $sink {*}[half 4 nbias deg1 fold1] VSS]] \
    $resistors \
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
            if {![string match ~* $gates]} { lappend above $gates }
            if {![string match ~* $strips]} { lappend below $strips }
            lappend below $ring
            continue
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
            dict set bars $gate $gy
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
        set target [dict get $lines [expr {$k % 2 ? "up" : "down"}]:$net]
        set sy [expr {$target > $y ? $y + $w / 2.0 - 0.17 : $y - $w / 2.0 + 0.17}]
        via via1 $sx $sy 0.13 0.13
        drop $sx $sy $target
    }
    return $bars
}

# place one resistor unit; its terminals lie 1.7 um above and below its
# centre, and a strap net records the terminal for the straps drawn later
set straps [dict create]
proc resistor {device x y top bottom ring lines} {
    global straps
    place [dict get $device cell] $x $y
    foreach net [list $top $bottom] side {1 -1} key {up down} {
        set ty [expr {$y + $side * 1.7}]
        via via1 $x $ty 0.13 0.13
        if {[string match ~* $net]} {
            via via2 $x $ty 0.15 0.15
            dict lappend straps $net [list $x $ty]
        } else {
            drop $x $ty [dict get $lines $key:$net]
        }
    }
    set ringx [expr {$x - [dict get $device ring_x]}]
    via via1 $ringx $y 0.13 0.13
    drop $ringx $y [dict get $lines down:$ring]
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
    dict for {net gy} $bars {
        lappend all_lines [list $net $gy [expr {$x - 2.0}]]
    }
    set cursor [expr {[tcl::mathfunc::min {*}[dict values $lines]] - 1.2}]
}

# local straps between neighbouring resistor terminals, on metal3
dict for {net ends} $straps {
    if {[llength $ends] != 2} {
        error "strap $net has [llength $ends] ends"
    }
    lassign $ends first second
    rect metal3 [lindex $first 0] [expr {[lindex $first 1] - 0.2}] [lindex $second 0] [expr {[lindex $first 1] + 0.2}]
}

# trunks, one per net, left of the rows
set nets [lsort -unique [lmap line $all_lines {lindex $line 0}]]
set trunk_x [dict create]
set k 0
foreach net $nets {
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
