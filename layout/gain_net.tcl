set top gain_net
# load reads back an old top cell and paints over it
file delete $top.mag

source [file join [file dirname [info script]] draw.tcl]

# device cells, made before units change
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
set trim_b [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 1.25 l 1.25]
set trim_c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2.5 l 2.5]
set hold_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 18.5 l 18.5]

# one finger each, in its own guard ring contacted on the left; nfet rings on
# VSS, pfet rings (their wells) on VDD
proc ring_net {device} {
    expr {[string match nfet* [dict get $device type]] ? "VSS" : "VDD"}
}

# gates as devices: {device gate strip strip}
proc inv {y a} {
    list [list [mos nfet_01v8 1 0.15 1] $a VSS $y] [list [mos pfet_01v8 2 0.15 1] $a VDD $y]
}
proc slow {y a} {
    list [list [mos nfet_01v8 0.5 0.5 1] $a VSS $y] [list [mos pfet_01v8 1 0.5 1] $a VDD $y]
}
proc nand {y a b mid} {
    set n [mos nfet_01v8 2 0.15 1]
    set p [mos pfet_01v8 2 0.15 1]
    list [list $n $a $mid $y] [list $n $b VSS $mid] [list $p $a VDD $y] [list $p $b VDD $y]
}
proc nand3 {y a b c mid} {
    set n [mos nfet_01v8 3 0.15 1]
    set p [mos pfet_01v8 2 0.15 1]
    list [list $n $a ${mid}1 $y] [list $n $b ${mid}2 ${mid}1] [list $n $c VSS ${mid}2] \
        [list $p $a VDD $y] [list $p $b VDD $y] [list $p $c VDD $y]
}
proc starved {y a mid} {
    set n [mos nfet_01v8 0.5 20 1]
    list [list $n $a $mid $y] [list $n $a VSS $mid] [list [mos pfet_01v8 2 0.15 1] $a VDD $y]
}

# break-before-make of one group
proc phase {group} {
    set select_n select_n_$group
    set sample sample_$group
    set tie tie_$group
    concat [inv ${group}_select $select_n] \
        [nand ${group}_sample_n ${group}_select $tie ${group}_sample_mid] \
        [nand ${group}_tie_n $select_n $sample ${group}_tie_mid] \
        [slow ${group}_sample_d ${group}_sample_n] [inv $sample ${group}_sample_d] \
        [slow ${group}_tie_d ${group}_tie_n] [inv $tie ${group}_tie_d]
}

# logic rows; the hold-off row is last, so it goes as a whole
set logic_rows [list \
    [concat [inv rst_n RST] [nand select_n_a SMP settled a_mid] [phase a]] \
    [concat [nand3 select_n_b SMP GB settled b_mid] [phase b]] \
    [concat [nand3 select_n_c SMP GC settled c_mid] [phase c]] \
]
set hold_row [concat [starved rst_slow_n RST hold_mid] [inv rst_late rst_slow_n] \
    [inv rst_late_n rst_late] [nand settled RST rst_late_n settled_mid]]

# switch bands: sample and tie switch of each group, then the reset switch
set bands {}
foreach {group w_sample w_tie} {a 1 4  b 1 4  c 2 8} {
    lappend bands [dict create \
        devices [list [list [mos pfet_01v8_lvt $w_sample 0.35 1] sample_$group top_$group SUM] \
                      [list [mos pfet_01v8_lvt $w_tie 0.35 1] tie_$group top_$group VREFS]] \
        up [list SUM VREFS sample_$group tie_$group] down [list top_$group VDD]]
}
# the reset switch lies across the feedback, so its source and drain get short
# contacts at the centre and no metal1 strips, which would couple SUM to OUT
set reset_band [dict create devices [list [list [mos pfet_01v8_lvt 8 0.35 1 1] rst_n OUT SUM]] \
    up {SUM rst_n} down {OUT VDD}]

begin $top

# capacitor array
# 7 x 6 grid at 16 by 14 um; the outer ring is dummies
set pitch_x 16.0
set pitch_y 14.0

# groups about a common centroid, cfb down the middle column
set pattern {
    {b c F c b}
    {a c F c a}
    {a c F c a}
    {b c F c b}
}
proc net_at {i j} {
    global pattern
    lindex $pattern [expr {$j - 1}] [expr {$i - 1}]
}

# the right two columns are turned half round, so their top plates leave to the
# right and the array is symmetric about its middle column
proc turned {i j} {
    expr {$i >= 4 && $i <= 5 && $j >= 1 && $j <= 4}
}
place_array $unit 7 6 turned

# dummy ring; the gap between the middle bottom dummies carries OUT out of the array
dummy_ring 7 6 {across 3 5}

# VIN bottom plates meet in metal2 under the plates, one line a row and a spine,
# so no VIN metal3 lies beside a top plate
set vin_x 56.0
set vin_top 13.0
for {set j 1} {$j <= 4} {incr j} {
    foreach i {1 2 4 5} {
        lassign [centre $i $j] x y
        via via2 [expr {[turned $i $j] ? $x - 5.2 : $x + 5.2}] $y 0.15 0.15
    }
    rect metal2 21.0 [expr {$y - 0.2}] 75.0 [expr {$y + 0.2}]
}
rect metal2 [expr {$vin_x - 0.2}] -56.2 [expr {$vin_x + 0.2}] [expr {$vin_top + 0.2}]

# cfb bottom plates joined down the middle column; OUT leaves under the corner
# of the last unit, hanging from its bottom plate because unrelated metal3 keeps
# 1.34 um from a mimcap (capm.11)
lassign [centre 3 0] x3
for {set j 1} {$j < 4} {incr j} {
    lassign [centre 3 $j] x y
    rect metal3 [expr {$x - 0.5}] [expr {$y - $pitch_y + 5.715}] [expr {$x + 0.5}] [expr {$y - 5.715}]
}
lassign [centre 3 4] x y4
set out_bottom [expr {$y4 - 7.1}]
rect metal3 [expr {$x3 + 5.5}] $out_bottom [expr {$x3 + 8.2}] [expr {$y4 - 5.715}]
set out_x [expr {$x3 + 7.6}]

# top plates: metal4 stub into the gap beside the unit, via4 there. A via4 on the
# plate itself is refused across the subcell boundary
proc stub {i j ty} {
    lassign [centre $i $j] x y
    set side [expr {[turned $i $j] ? 1 : -1}]
    rect metal4 [expr {$x + $side * 8.57}] [expr {$ty - 0.6}] [expr {$x + $side * 7.3}] [expr {$ty + 0.6}]
    rect metal4 [expr {$x + $side * 7.4}] [expr {$ty - 0.2}] [expr {$x + $side * 5.8}] [expr {$ty + 0.2}]
    set vx [expr {$x + $side * 7.98}]
    via via4 $vx $ty 0.59 0.59
    return $vx
}
proc track {x1 y1 x2 y2} {
    rect metal5 [expr {min($x1, $x2) - 0.8}] [expr {min($y1, $y2) - 0.8}] \
        [expr {max($x1, $x2) + 0.8}] [expr {max($y1, $y2) + 0.8}]
}

# inner columns join down the column in metal4, away from the OUT link at the centre
foreach i {2 3 4} {
    for {set j 2} {$j <= 4} {incr j} {
        lassign [centre $i $j] x y
        set jx [expr {$x + ([turned $i $j] ? 4.0 : -4.0)}]
        rect metal4 [expr {$jx - 0.2}] [expr {$y + 5.0}] [expr {$jx + 0.2}] [expr {$y + $pitch_y - 5.0}]
    }
}

# buses: metal4 on each side, joined by metal5 lines over the top row of dummies
set bus_x [dict create left:a -9.0 left:b -11.4 top_a 105.6 top_b 108.0 top_c 110.4 SUM 112.8]
set top_line [dict create c -1.6 a 1.6 b 4.8]
foreach group {a b} {
    set ty [dict get $top_line $group]
    set lx [dict get $bus_x left:$group]
    set rx [dict get $bus_x top_$group]
    track $lx $ty $rx $ty
    via via4 $lx $ty 0.59 0.59
    via via4 $rx $ty 0.59 0.59
    span left:$group $ty
    span top_$group $ty
}

# the outer columns leave sideways over the dummies to their buses
for {set j 1} {$j <= 4} {incr j} {
    foreach i {1 5} half {left: top_} {
        lassign [centre $i $j] x y
        set group [net_at $i $j]
        set vx [stub $i $j $y]
        set bx [dict get $bus_x $half$group]
        track $vx $y $bx $y
        via via4 $bx $y 0.59 0.59
        span $half$group $y
        if {$i == 5 && $j == 1} {
            set trim_b_from [list $vx $y]
        }
    }
}

# group c rises from its first units to its line over the dummies
set c_line [dict get $top_line c]
foreach i {2 4} {
    lassign [centre $i 1] x y
    set ty [expr {$y + 4.4}]
    set vx [stub $i 1 $ty]
    track $vx $ty $vx $c_line
    if {$i == 4} {
        set trim_c_from [list $vx $ty]
    }
}
track [expr {[lindex [centre 2 1] 0] - 7.98}] $c_line [dict get $bus_x top_c] $c_line
via via4 [dict get $bus_x top_c] $c_line 0.59 0.59
span top_c $c_line

# SUM leaves down from the last cfb unit and runs right over the bottom dummies
set sum_line -70.0
lassign [centre 3 4] x y
set sum_from [stub 3 4 [expr {$y - 4.4}]]
track $sum_from [expr {$y - 4.4}] $sum_from $sum_line
track $sum_from $sum_line [dict get $bus_x SUM] $sum_line
via via4 [dict get $bus_x SUM] $sum_line 0.59 0.59
span SUM $sum_line
# vss metal4 over OUT where the SUM line crosses it, from the dummy's own tie
rect metal4 [expr {$x3 + 4.4}] [expr {$sum_line - 1.5}] [expr {$x3 + 9.0}] [expr {$sum_line + 1.5}]

# vss shield in metal4 between the VIN contacts of the c column and the cfb top plates
set shield [expr {$x3 - 16.0 + 6.83}]
rect metal4 $shield -64.0 [expr {$shield + 0.3}] 0.6
rect metal4 [expr {$x3 - 16.0 + 6.0}] -0.6 [expr {$shield + 0.3}] 0.6

# trims above the array, at the end of a metal4 riser from their group's first
# unit, between dummies on both sides
set trim_y 9.0
set vin_ends {}
foreach {cell from offset via_x} [list $trim_b $trim_b_from 3.5 0.5 $trim_c $trim_c_from 4.0 1.1] {
    lassign $from fx fy
    set tx [expr {$fx + $offset}]
    box values 0 0 0 0
    place $cell $tx $trim_y
    rect metal4 [expr {$fx - 0.3}] $fy [expr {$fx + 0.3}] [expr {$trim_y + 0.3}]
    rect metal4 [expr {$fx - 0.3}] [expr {$trim_y - 0.3}] [expr {$tx - 0.6}] [expr {$trim_y + 0.3}]
    # bottom plate to VIN between the plate and the contact
    via via2 [expr {$tx + $via_x}] $trim_y 0.15 0.15
    rect metal2 [expr {$tx + $via_x - 0.2}] $trim_y [expr {$tx + $via_x + 0.2}] [expr {$vin_top + 0.2}]
    lappend vin_ends [expr {$tx + $via_x + 0.2}]
}
set vin_end [tcl::mathfunc::max {*}$vin_ends]
rect metal2 [expr {$vin_x - 0.2}] [expr {$vin_top - 0.2}] $vin_end [expr {$vin_top + 0.2}]

# rows of devices, metal1 at the devices, metal2 drops, metal3 lines; a
# line whose net has a bus or trunk runs to it
set line_pitch 1.0
set lines {}
set anchors [dict create]

# supply strips and rings go down, every other strip and the gate up
proc side {net down} {
    expr {$net in $down ? "down" : "up"}
}

# place one device, return its drops as {net side x}
proc transistor {entry x y down} {
    lassign $entry device gate first second
    set w [dict get $device w]
    set l [dict get $device l]
    set rx [dict get $device ring_x]
    place [dict get $device cell] $x $y
    set pitch [expr {$l + 0.29}]
    set drops {}

    # gate pads above and below, joined right of the ring
    lassign [gate_pads $device $x $y [expr {$x - max(($l - 0.04) / 2.0, 0.145)}]] gx gy
    lappend drops [list $gate up $gx $gy]

    # guard ring
    set ringx [expr {$x - $rx}]
    via via1 $ringx $y 0.13 0.13
    lappend drops [list [ring_net $device] down $ringx $y]

    # source and drain strips
    foreach net [list $first $second] k {0 1} {
        set sx [expr {$x + ($k - 0.5) * $pitch}]
        set to [side $net $down]
        if {[dict get $device short]} {
            set sy [expr {$to eq "up" ? $y + 0.3 : $y - 0.3}]
            rect viali [expr {$sx - 0.085}] [expr {$sy - 0.085}] [expr {$sx + 0.085}] [expr {$sy + 0.085}]
        } else {
            set sy [expr {$to eq "up" ? $y + $w / 2.0 - 0.17 : $y - $w / 2.0 + 0.17}]
        }
        via via1 $sx $sy 0.13 0.13
        lappend drops [list $net $to $sx $sy]
    }
    return $drops
}

proc half_height {entries} {
    set half 0.0
    foreach entry $entries {
        set half [expr {max($half, [dict get [lindex $entry 0] ring_y] + 0.2)}]
    }
    return $half
}

# a row from its left edge at height y; the up and down lists give the line
# order from the devices outward, and nets missing from them are added in order
proc row {entries left y up down} {
    global lines line_pitch
    set supplies {VSS VDD}
    set x $left
    set drops {}
    foreach entry $entries {
        set x [expr {$x + [dict get [lindex $entry 0] ring_x]}]
        lappend drops {*}[transistor $entry $x $y [concat $down $supplies]]
        set x [expr {$x + [dict get [lindex $entry 0] ring_x] + 2.4}]
    }
    foreach drop $drops {
        lassign $drop net to
        if {$to eq "up" && $net ni $up} { lappend up $net }
        if {$to eq "down" && $net ni $down} { lappend down $net }
    }
    set half [half_height $entries]
    set line_y [dict create]
    set k 0
    foreach net $up {
        dict set line_y up:$net [expr {$y + $half + 0.9 + $k * $line_pitch}]
        incr k
    }
    set k 0
    foreach net $down {
        dict set line_y down:$net [expr {$y - $half - 0.9 - $k * $line_pitch}]
        incr k
    }
    set reach [dict create]
    foreach drop $drops {
        lassign $drop net to dx dy
        set ly [dict get $line_y $to:$net]
        drop $dx $dy $ly
        dict lappend reach $to:$net $dx
    }
    dict for {key xs} $reach {
        lassign [split $key :] to net
        lappend lines [list $net [dict get $line_y $key] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return [list [expr {$x - 2.4}] [tcl::mathfunc::min {*}[dict values $line_y]] [tcl::mathfunc::max {*}[dict values $line_y]]]
}

# offsets of a row's lowest and highest line from its centre
proc row_extent {entries up down} {
    global line_pitch
    set up_nets $up
    set down_nets $down
    foreach entry $entries {
        lassign $entry device gate first second
        set all_down [concat $down VSS VDD]
        foreach net [list $gate] { if {$net ni $up_nets} { lappend up_nets $net } }
        foreach net [list $first $second] {
            if {[side $net $all_down] eq "up"} {
                if {$net ni $up_nets} { lappend up_nets $net }
            } elseif {$net ni $down_nets} { lappend down_nets $net }
        }
        set ring [ring_net $device]
        if {$ring ni $down_nets} { lappend down_nets $ring }
    }
    set half [half_height $entries]
    list [expr {-$half - 0.9 - ([llength $down_nets] - 1) * $line_pitch}] \
        [expr {$half + 0.9 + ([llength $up_nets] - 1) * $line_pitch}]
}

# switch bands right of the buses, stacked up from the reset switch, whose OUT
# line passes under the array
set band_x 116.0
set out_y -80.0
set band_end 0.0
set cursor $out_y
set first 1
foreach band [concat [list $reset_band] [lreverse $bands]] {
    set entries [dict get $band devices]
    lassign [row_extent $entries [dict get $band up] [dict get $band down]] low high
    if {$first} {
        set y [expr {$out_y - $low - $line_pitch}]
        set first 0
    } else {
        set y [expr {$cursor + 1.2 - $low}]
    }
    lassign [row $entries $band_x $y [dict get $band up] [dict get $band down]] right
    set band_end [expr {max($band_end, $right)}]
    set cursor [expr {$y + $high}]
}

# OUT from the array down to its line
rect metal3 [expr {$out_x - 0.6}] [expr {$out_y - 0.25}] [expr {$out_x + 0.6}] $out_bottom
rect metal3 [expr {$out_x - 0.6}] [expr {$out_y - 0.25}] [expr {$band_x + 1.0}] [expr {$out_y + 0.25}]

# trunks for the nets that leave a row, left of the logic
set trunk_nets {VREFS VDD VSS rst_n sample_a tie_a sample_b tie_b sample_c tie_c settled RST SMP GB GC}
set trunk_x0 [expr {$band_end + 3.0}]
set trunk_pitch 1.8
set k 0
foreach net $trunk_nets {
    dict set anchors $net [expr {$trunk_x0 + $k * $trunk_pitch}]
    incr k
}
dict for {net x} $bus_x {
    if {![string match left:* $net]} {
        dict set anchors $net $x
    }
}

# the dummy ring reaches the VSS trunk from the last dummy's tie, below the OUT line
lassign [centre 6 5] x y
set vss_y [expr {$out_y - 6.0}]
rect metal4 [expr {$x + 4.4}] [expr {$vss_y - 0.5}] [expr {$x + 6.2}] [expr {$y - 3.0}]
via via3 [expr {$x + 5.2}] $vss_y 0.4 0.25
set vss_trunk [dict get $anchors VSS]
rect metal3 [expr {$x + 4.6}] [expr {$vss_y - 0.25}] [expr {$vss_trunk + 0.6}] [expr {$vss_y + 0.25}]
via via3 $vss_trunk $vss_y 0.4 0.25
span VSS $vss_y

# logic rows under the array, right aligned on the trunks; their lines never
# share a height with the band lines, which reach the same trunks from the left
proc row_width {entries} {
    set width -2.4
    foreach entry $entries {
        set width [expr {$width + 2.0 * [dict get [lindex $entry 0] ring_x] + 2.4}]
    }
    return $width
}
set logic_right [expr {$trunk_x0 - 3.0}]
set cursor [expr {$vss_y - 2.0}]
foreach entries [concat $logic_rows [list $hold_row]] {
    lassign [row_extent $entries {} {}] low high
    if {$entries eq $hold_row} {
        # room for the hold-off capacitor, clear of the lines of the row above
        set high [expr {max($high, 9.45 + 1.6)}]
    }
    set y [expr {$cursor - 1.2 - $high}]
    set left [expr {$logic_right - [row_width $entries]}]
    set first_line [llength $lines]
    row $entries $left $y {} {}
    set cursor [expr {$y + $low}]
}

# hold-off capacitor turned half round at the left end of its row; its top plate
# reaches the rst_slow_n line by a metal4 stub and a via3 kept 1.34 um off the
# mimcap, and the VSS line runs onto its bottom plate
set cap_x [expr {$left - 14.0}]
box values 0 0 0 0
getcell $hold_cap 180 child 0 0 parent ${cap_x}um ${y}um
set stub_x [expr {$cap_x + 11.8}]
for {set k $first_line} {$k < [llength $lines]} {incr k} {
    lassign [lindex $lines $k] net ly x1 x2
    if {$net eq "rst_slow_n"} {
        rect metal4 [expr {$cap_x + 9.0}] [expr {$ly - 0.35}] [expr {$stub_x + 0.5}] [expr {$ly + 0.35}]
        via via3 $stub_x $ly 0.4 0.25
        lset lines $k [list $net $ly [expr {$stub_x - 0.15}] $x2]
    }
    if {$net eq "VSS" && $ly < $y} {
        lset lines $k [list $net $ly [expr {$cap_x + 10.3}] $x2]
    }
}

# lines, with a via3 at their bus or trunk
foreach line $lines {
    lassign $line net ly x1 x2
    if {[dict exists $anchors $net]} {
        set ax [dict get $anchors $net]
        set x1 [expr {min($x1, $ax - 0.4)}]
        set x2 [expr {max($x2, $ax + 0.4)}]
        via via3 $ax $ly 0.4 0.25
        span $net $ly
    }
    rect metal3 [expr {$x1 - 0.3}] [expr {$ly - 0.25}] [expr {$x2 + 0.3}] [expr {$ly + 0.25}]
}

# buses and trunks
dict for {net x} $bus_x {
    lassign [dict get $spans $net] low high
    rect metal4 [expr {$x - 0.6}] [expr {$low - 0.6}] [expr {$x + 0.6}] [expr {$high + 0.6}]
}
foreach net $trunk_nets {
    set x [dict get $anchors $net]
    lassign [dict get $spans $net] low high
    rect metal4 [expr {$x - 0.6}] [expr {$low - 0.6}] [expr {$x + 0.6}] [expr {$high + 0.6}]
}

# ports, and the top plate buses so the extracted netlist keeps their names
foreach net [concat $trunk_nets top_a top_b top_c SUM] {
    if {[dict exists $bus_x $net]} {
        set x [dict get $bus_x $net]
    } else {
        set x [dict get $anchors $net]
    }
    if {$net in {sample_a tie_a sample_b tie_b sample_c tie_c settled rst_n}} continue
    pin $net metal4 $x [expr {[lindex [dict get $spans $net] 1] + 0.3}]
}
pin VIN metal2 $vin_x $vin_top
pin OUT metal3 $out_x $out_y

finish $top
quit -noprompt
