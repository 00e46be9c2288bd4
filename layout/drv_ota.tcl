set top drv_ota
# load reads back an old top cell and paints over it
file delete $top.mag

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# device cells and rows, made before units change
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
    [list [list tail [mos pfet_01v8 4 1 18] {*}[closed 16 pb VDD tail] VDD] \
          [list pmos_diode [mos pfet_01v8 4 1 3] {*}[closed 1 pb VDD pb] VDD] \
          [list output_source [mos pfet_01v8 4 1 32] {*}[closed 30 bias VDD OUT] VDD]] \
    [list [list pair [mos pfet_01v8_lvt 5 1 [llength $pair_gates]] $pair_gates $pair_strips VDD] \
          [list diode [mos nfet_01v8 2 2 3] {*}[closed 1 IB VSS IB] VSS] \
          [list diode_copy [mos nfet_01v8 2 2 3] {*}[closed 1 IB VSS pb] VSS]] \
    [list [list mirror_3a $mirror {*}[plain 1 d1 s3 d1] VSS] \
          [list mirror_4a $mirror {*}[plain 1 d1 s4 d2] VSS] \
          [list degeneration_3 $degeneration s3 VSS VSS] \
          [list degeneration_4 $degeneration s4 VSS VSS] \
          [list mirror_4b $mirror {*}[plain 1 d1 s4 d2] VSS] \
          [list mirror_3b $mirror {*}[plain 1 d1 s3 d1] VSS] \
          [list second [mos nfet_01v8 6 1.5 17] {*}[closed 15 d2 VSS OUT] VSS]] \
    [list [list filter_c [mim_cell 22.1] VDD bias VSS] \
          [list zero [resistor_cell res_high_po_1p41 6] d2 z VSS] \
          [list filter_r $filter pb bias VSS]] \
    [list [list miller [mim_cell 30.8] z OUT VSS]] \
]

begin $top

# lines and trunks in this order from the devices outward, so that d1 and d2
# never lie side by side; OUT gets wide lines and a wide trunk, since it drives
# the 5 pF load. A lone gate leaves from its last finger
set line_order {d2 VSS d1 tail INN INP z OUT VDD pb bias IB s3 s4}
set wide [dict create OUT 0.6]
set gate_exit finger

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
                dict for {net bar} [transistor $device $x $y $gates $strips $ring $lines] {
                    lappend all_lines [list $net {*}$bar]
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
set trunk_x [trunks [arrange [lmap line $all_lines {lindex $line 0}]] $all_lines]
trunk_bars $trunk_x

finish $top
quit -noprompt