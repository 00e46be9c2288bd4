set top bias
# load reads back an old top cell and paints over it
file delete $top.mag

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# device cells and rows, made before units change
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

begin $top

# a dummy's outer strip goes to the line of the strip beside it, on the same net
set dummy_strips follow

# rows, each below the last
set left_edge 2.0
set cursor 0.0
set all_lines {}
place_rows $rows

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
set trunk_x [trunks {VSS VDD IBIAS in s1 s2 s3 IB_CTIA IB_GAIN IB_DRV} $all_lines]
trunk_bars $trunk_x

finish $top
quit -noprompt