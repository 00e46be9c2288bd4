set top gain_ota
# load reads back an old top cell and paints over it
file delete $top.mag

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# device cells and rows, made before units change
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.1 l 22.1]

# rows from the top: name, device, gate nets per finger, strip nets, ring net
# the pair's and the load's outer fingers are on first, the high node under
# the miller capacitor, where the dummies' capacitance costs nothing
lassign [group [interleave 3] mirror mirror first mirror VDD] load_gates load_strips
lassign [group [interleave 5] INP INN first mirror tail] pair_gates pair_strips

# the diode between two runs of nine tail units, each run closed by dummies
lassign [closed 9 IB VSS tail] left_gates left_strips
lassign [closed 9 IB tail VSS] right_gates right_strips
set tail_run [mos nfet_01v8 4 2 11]
# the short unit's terminals are taken 2 um out, on its contact heads
set zero_r [dict replace [resistor_cell res_high_po_0p35 0.8] tip 2.0]

set rows [list \
    [list [list load [mos pfet_01v8_lvt 9 1 10] $load_gates $load_strips VDD] \
          [list second [mos pfet_01v8_lvt 20 1 4] {*}[plain 4 first VDD OUT] VDD]] \
    [list [list pair [mos nfet_01v8 20 1 14] $pair_gates $pair_strips VSS]] \
    [list [list tail_left $tail_run $left_gates $left_strips VSS] \
          [list diode [mos nfet_01v8 4 2 3] {dummy IB dummy} {VSS VSS IB IB} VSS] \
          [list tail_right $tail_run $right_gates $right_strips VSS]] \
    [list [list zero_r $zero_r first zero VSS] \
          [list filter_r [mos nfet_01v8 0.5 1.5 1] {*}[plain 1 VDD IB bias] VSS] \
          [list sink [mos nfet_01v8 20 2 4] {*}[plain 4 bias VSS OUT] VSS]] \
]

begin $top

# a dummy's outer strip is on the net of the strip beside it and goes to that
# strip's line; gate bars stop at their device, so the inputs pass nothing else
set dummy_strips follow
set bar_end device

# rows, each below the last
set left_edge 2.0
set cursor 0.0
set all_lines {}
place_rows $rows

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
set trunk_x [trunks {INN INP tail IB mirror VDD bias VSS first zero OUT} $all_lines]
foreach line $tops {
    lassign $line net ly lend
    set tx [dict get $trunk_x $net]
    rect metal5 [expr {$tx - 0.8}] [expr {$ly - 0.8}] [expr {$lend + 0.8}] [expr {$ly + 0.8}]
    via via4 $tx $ly 0.59 0.59
    span $net $ly
}

trunk_bars $trunk_x

finish $top
quit -noprompt