set top int_bank
# load reads back an old top cell and paints over it
file delete $top.mag

source [file join [file dirname [info script]] draw.tcl]

# device cells, made before units change
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]

# switch bands, one per group: select, park, inverter
# generator w is per finger
set bands {}
foreach {group w nf} {3 4 2  2 4 1  1 2 1  0 1 1} {
    dict set bands $group [list \
        [mos nfet_01v8 $w 0.5 $nf] [mos nfet_01v8 $w 0.15 $nf] \
        [mos nfet_01v8 0.5 0.15 1] [mos pfet_01v8 1 0.15 1]]
}
# the reset switch lies across the feedback, so its source and drain get short
# contacts at the centre and no metal1 strips, which would couple IN to OUT
set reset [mos nfet_01v8 4 0.15 1 1]

begin $top

# capacitor array
# 6 x 6 grid, column pitch 16 um and row pitch 14 um; the outer ring is dummies
set pitch_x 16.0
set pitch_y 14.0

# groups about a common centroid, the fixed unit on IN
# the group of eight fills the inner columns, so their units can be joined down
# each column and no track has to pass another unit
set pattern {
    {plate2 plate3 plate3 plate2}
    {plate1 plate3 plate3 IN}
    {plate0 plate3 plate3 plate1}
    {plate2 plate3 plate3 plate2}
}

# the right half is turned half round, so the array is symmetric about its centre
# and every top plate leaves toward the nearer side
proc turned {i j} {
    expr {($i == 3 || $i == 4) && $j >= 1 && $j <= 4}
}
place_array $unit 6 6 turned

# dummy ring; the gap between the last two bottom dummies carries OUT out of the array
dummy_ring 6 6 {across 4 5}

# bottom plates on OUT: the inner columns joined down their centres, each outer
# unit to the inner one beside it, and the two inner columns in the last row.
# Links are narrow, because metal3 beyond a top plate edge couples to that
# plate, and those across the column gaps stay below the stubs
foreach i {2 3} {
    for {set j 1} {$j < 4} {incr j} {
        lassign [centre $i $j] x y
        rect metal3 [expr {$x - 0.5}] [expr {$y - $pitch_y + 5.715}] [expr {$x + 0.5}] [expr {$y - 5.715}]
    }
}
proc across {i j} {
    global pitch_x
    lassign [centre $i $j] x y
    rect metal3 [expr {$x + 6.445}] [expr {$y - 3.7}] [expr {$x + $pitch_x - 6.445}] [expr {$y - 2.7}]
}
for {set j 1} {$j <= 4} {incr j} {
    across 1 $j
    across 3 $j
}
across 2 4
lassign [centre 4 4] x4 y4
# OUT leaves under the corner of the last unit. Unrelated metal3 keeps 1.34 um
# from a mimcap (capm.11), so the bar hangs from the bottom plate
set out_bottom [expr {$y4 - 7.1}]
rect metal3 [expr {$x4 + 5.5}] $out_bottom [expr {$x4 + 8.2}] [expr {$y4 - 5.715}]
set out_x [expr {$x4 + 7.6}]
set out_y -78.5
rect metal3 [expr {$out_x - 0.6}] [expr {$out_y - 0.5}] [expr {$out_x + 0.6}] $out_bottom

# vss shields in metal4 between an outer unit's bottom plate contact and the
# top plate of the inner unit beside it
# tied to the ring bars in the top row of dummies
foreach {shield tie} {22.83 23.9  56.87 56.1} {
    rect metal4 $shield [expr {$y4 - 6.0}] [expr {$shield + 0.3}] 0.6
    rect metal4 [expr {min($shield, $tie - 0.35)}] -0.6 [expr {max($shield + 0.3, $tie + 0.35)}] 0.6
    via via3 $tie 0 0.25 0.4
}

# top plates: metal4 stub into the gap beside the unit, via4 there, metal5 track
# to a bus on that side. A via4 on the plate itself is refused across the subcell
# boundary. The left buses reach the right ones over the top row of dummies
set bus_x [dict create \
    right:plate3 89.0 right:plate2 91.4 right:plate1 93.8 right:plate0 96.2 right:IN 98.6 \
    left:plate3 -9.0 left:plate2 -11.4 left:plate1 -13.8 left:plate0 -16.2]

# lines joining the buses over the top dummies, the smallest group farthest from the first row
set top_line [dict create plate3 -1.6 plate2 1.6 plate1 4.8 plate0 8.0]
dict for {net ty} $top_line {
    set lx [dict get $bus_x left:$net]
    set rx [dict get $bus_x right:$net]
    rect metal5 [expr {$lx - 0.8}] [expr {$ty - 0.8}] [expr {$rx + 0.8}] [expr {$ty + 0.8}]
    via via4 $lx $ty 0.59 0.59
    via via4 $rx $ty 0.59 0.59
    span left:$net $ty
    span right:$net $ty
}

# an inner unit joins the unit above it in metal4 when both are on one net, and
# the first row goes up its column gap to the top lines, so no track passes
# another unit. Any other inner unit goes up its column gap and out along the
# row gap above, both over vss metal4
for {set row 0} {$row < 4} {incr row} {
    set j [expr {$row + 1}]
    for {set column 0} {$column < 4} {incr column} {
        set i [expr {$column + 1}]
        lassign [centre $i $j] x y
        set net [lindex $pattern $row $column]
        set side [expr {[turned $i $j] ? 1 : -1}]
        set half [expr {[turned $i $j] ? "right" : "left"}]
        set inner [expr {$column == 1 || $column == 2}]
        if {$inner && $row > 0 && [lindex $pattern [expr {$row - 1}] $column] eq $net} {
            # away from the OUT link at the column centre
            set jx [expr {$x + $side * 4.0}]
            rect metal4 [expr {$jx - 0.2}] [expr {$y + 5.0}] [expr {$jx + 0.2}] [expr {$y + $pitch_y - 5.0}]
            continue
        }
        set up [expr {$inner && $row == 0 && [dict exists $top_line $net]}]
        if {$up} {
            set ty [expr {$y + 4.4}]
        } elseif {$inner} {
            set ty [expr {$y + 3.2}]
        } else {
            set ty $y
        }
        rect metal4 [expr {$x + $side * 8.57}] [expr {$ty - 0.6}] [expr {$x + $side * 7.3}] [expr {$ty + 0.6}]
        rect metal4 [expr {$x + $side * 7.4}] [expr {$ty - 0.2}] [expr {$x + $side * 5.8}] [expr {$ty + 0.2}]
        set vx [expr {$x + $side * 7.98}]
        via via4 $vx $ty 0.59 0.59
        if {$up} {
            rect metal5 [expr {$vx - 0.8}] [expr {$ty - 0.8}] [expr {$vx + 0.8}] [expr {[dict get $top_line $net] + 0.8}]
            continue
        }

        if {$inner} {
            set gap_y [expr {$y + $pitch_y / 2}]
            rect metal5 [expr {$vx - 0.8}] [expr {$ty - 0.8}] [expr {$vx + 0.8}] [expr {$gap_y + 0.8}]
            set ty $gap_y
            # large metal4 keeps 0.4 um from the top plate and from the contact strips
            set near [expr {$x + $side * 6.45}]
            set outer [expr {$side < 0 ? 9.0 : 71.0}]
            set shield [expr {$side < 0 ? 22.83 : 57.17}]
            rect metal4 [expr {min($near, $outer)}] [expr {$y + 6.06}] [expr {max($near, $outer)}] [expr {$y + 7.94}]
            rect metal4 [expr {min($near, $shield)}] [expr {$y + 4.2}] [expr {max($near, $shield)}] [expr {$y + 6.06}]
        }
        set bx [dict get $bus_x $half:$net]
        rect metal5 [expr {min($vx, $bx) - 0.8}] [expr {$ty - 0.8}] [expr {max($vx, $bx) + 0.8}] [expr {$ty + 0.8}]
        via via4 $bx $ty 0.59 0.59
        span $half:$net $ty
    }
}

# switch bands
# metal1 at the devices, metal2 vertical, metal3 horizontal lines
set line_pitch 1.0
proc line {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}
# place a transistor; nets are {gate ring strip0 strip1}, the outer strips of two fingers share strip0
proc transistor {device x y nets lines} {
    set w [dict get $device w]
    set l [dict get $device l]
    set nf [dict get $device nf]
    set rx [dict get $device ring_x]
    place [dict get $device cell] $x $y
    lassign $nets gate ring first second

    # gate pads, above and below each finger, joined on the right
    set pitch [expr {$l + 0.29}]
    set left [expr {$x - ($nf - 1) * $pitch / 2.0 - max(($l - 0.04) / 2.0, 0.145)}]
    lassign [gate_pads $device $x $y $left] gx gy
    drop $gx $gy [dict get $lines $gate]

    # guard ring, contacted on its left side
    set ringx [expr {$x - $rx}]
    via via1 $ringx $y 0.13 0.13
    drop $ringx $y [dict get $lines $ring]

    # source and drain strips
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $second : $first}]
        set target [dict get $lines $net]
        if {[dict get $device short]} {
            set sy [expr {$target > $y ? $y + 0.3 : $y - 0.3}]
            rect viali [expr {$sx - 0.085}] [expr {$sy - 0.085}] [expr {$sx + 0.085}] [expr {$sy + 0.085}]
        } else {
            set sy [expr {$target > $y ? $y + $w / 2.0 - 0.17 : $y - $w / 2.0 + 0.17}]
        }
        via via1 $sx $sy 0.13 0.13
        drop $sx $sy $target
    }
    return [expr {$x + $rx}]
}

set band_y [dict create 3 -14.0 2 -28.0 1 -42.0 0 -56.0]
set band_x 103.0
set band_end {}
set line_ends {}
foreach group {3 2 1 0} {
    set y [dict get $band_y $group]
    set devices [dict get $bands $group]
    set half 0.0
    foreach device $devices {
        set half [expr {max($half, [dict get $device ring_y] + 0.2)}]
    }
    set lines [dict create]
    set k 0
    foreach net {IN plate csb VSS VDD} {
        dict set lines $net [expr {$y - $half - 0.9 - $k * $line_pitch}]
        incr k
    }
    dict set lines csb_gate [expr {$y + $half + 0.9}]
    dict set lines CS [expr {$y + $half + 0.9 + $line_pitch}]

    lassign $devices select park inverter_n inverter_p
    set x [expr {$band_x + [dict get $select ring_x]}]
    set edge [transistor $select $x $y {CS VSS IN plate} $lines]
    set x [expr {$edge + 2.4 + [dict get $park ring_x]}]
    set edge [transistor $park $x $y {csb_gate VSS plate VSS} $lines]
    set link [expr {$edge + 1.5}]
    set x [expr {$edge + 2.4 + [dict get $inverter_n ring_x]}]
    set edge [transistor $inverter_n $x $y {CS VSS csb VSS} $lines]
    set x [expr {$edge + 2.4 + [dict get $inverter_p ring_x]}]
    set edge [transistor $inverter_p $x $y {CS VDD csb VDD} $lines]
    lappend band_end $edge

    # inverter output up to the park gate
    rect metal2 [expr {$link - 0.1}] [dict get $lines csb] [expr {$link + 0.1}] [dict get $lines csb_gate]
    via via2 $link [dict get $lines csb] 0.15 0.2
    via via2 $link [dict get $lines csb_gate] 0.15 0.2

    dict set band_lines $group $lines
    span right:IN [dict get $lines IN]
    span right:plate$group [dict get $lines plate]
}

# reset switch, IN to OUT, below the bands
set reset_y [expr {$out_y + [dict get $reset ring_y] + 0.2 + 0.9 + $line_pitch}]
set half [expr {[dict get $reset ring_y] + 0.2}]
set reset_lines [dict create \
    OUT $out_y VSS [expr {$out_y + $line_pitch}] \
    IN [expr {$reset_y + $half + 0.9}] RST [expr {$reset_y + $half + 0.9 + $line_pitch}]]
set reset_x [expr {$band_x + [dict get $reset ring_x]}]
lappend band_end [transistor $reset $reset_x $reset_y {RST VSS OUT IN} $reset_lines]
set reset_pitch [expr {[dict get $reset l] + 0.29}]
span right:IN [dict get $reset_lines IN]

# lines, buses and rails
set end [expr {[tcl::mathfunc::max {*}$band_end] + 1.5}]
set vss_x $end
set vdd_x [expr {$end + 1.2}]
set edge_x [expr {$end + 2.6}]
set short [expr {$end - 0.8}]

dict for {net x} $bus_x {
    lassign [dict get $spans $net] low high
    rect metal4 [expr {$x - 0.6}] [expr {$low - 0.6}] [expr {$x + 0.6}] [expr {$high + 0.6}]
}
foreach group {3 2 1 0} {
    set lines [dict get $band_lines $group]
    set plate_x [dict get $bus_x right:plate$group]
    set in_x [dict get $bus_x right:IN]
    line [dict get $lines IN] [expr {$in_x - 0.6}] $short
    via via3 $in_x [dict get $lines IN] 0.4 0.25
    line [dict get $lines plate] [expr {$plate_x - 0.6}] $short
    via via3 $plate_x [dict get $lines plate] 0.4 0.25
    line [dict get $lines csb] [expr {$band_x - 1}] $short
    line [dict get $lines csb_gate] [expr {$band_x - 1}] $short
    line [dict get $lines VSS] [expr {$band_x - 1}] [expr {$vss_x + 0.3}]
    via via2 $vss_x [dict get $lines VSS] 0.2 0.2
    line [dict get $lines VDD] [expr {$band_x - 1}] [expr {$vdd_x + 0.3}]
    via via2 $vdd_x [dict get $lines VDD] 0.2 0.2
    line [dict get $lines CS] [expr {$band_x - 1}] $edge_x
    pin CS$group metal3 [expr {$edge_x - 0.2}] [dict get $lines CS]
}
# the dummy ring reaches VSS through the top band, in metal2 under the ring
# because metal3 keeps 1.34 um from every mimcap it does not enclose
set vss_y [dict get $band_lines 3 VSS]
line $vss_y 87.0 $band_x
via via2 87.4 $vss_y 0.2 0.2
rect metal2 79.6 [expr {$vss_y - 0.3}] 87.6 [expr {$vss_y + 0.3}]
via via2 80.0 $vss_y 0.2 0.2

set in_x [dict get $bus_x right:IN]
# IN above the switch and OUT below it, each line stopping at its strip
line [dict get $reset_lines IN] [expr {$in_x - 0.6}] [expr {$reset_x + $reset_pitch / 2 + 0.3}]
via via3 $in_x [dict get $reset_lines IN] 0.4 0.25
line $out_y [expr {$out_x - 0.6}] [expr {$reset_x - $reset_pitch / 2 + 0.3}]
line [dict get $reset_lines VSS] [expr {$band_x - 1}] [expr {$vss_x + 0.3}]
via via2 $vss_x [dict get $reset_lines VSS] 0.2 0.2
line [dict get $reset_lines RST] [expr {$band_x - 1}] $edge_x

set rail_top [expr {[dict get $band_lines 3 CS] + 0.5}]
set rail_bottom [expr {[dict get $reset_lines VSS] - 0.5}]
rect metal2 [expr {$vss_x - 0.2}] $rail_bottom [expr {$vss_x + 0.2}] $rail_top
rect metal2 [expr {$vdd_x - 0.2}] [dict get $band_lines 0 VDD] [expr {$vdd_x + 0.2}] $rail_top

# ports
pin VDD metal2 $vdd_x [expr {$rail_top - 0.2}]
pin VSS metal2 $vss_x [expr {$rail_top - 0.2}]
pin IN metal4 $in_x [expr {[lindex [dict get $spans right:IN] 1] + 0.4}]
pin OUT metal3 $out_x [expr {$out_y - 0.2}]
pin RST metal3 [expr {$edge_x - 0.2}] [dict get $reset_lines RST]

# inner nets are labelled too, so the extracted netlist keeps the schematic's names
foreach group {0 1 2 3} {
    pin plate$group metal4 [dict get $bus_x right:plate$group] [expr {[lindex [dict get $spans right:plate$group] 1] + 0.4}]
    pin csb$group metal3 [expr {$band_x - 0.8}] [dict get $band_lines $group csb]
}

finish $top
quit -noprompt
