set top ctia_ota
# load reads back an old top cell and paints over it
file delete $top.mag

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# device cells and rows, made before units change
# rows from the top: name, device, gate nets per finger, strip nets, ring net
set pair_order [interleave 19]
set source_order [interleave 1]
lassign [group $pair_order INP INN fold1 fold2 tail] pair_gates pair_strips
lassign [group $source_order mirror mirror top1 top2 VDD] source_gates source_strips

# resistor units: top and bottom terminal nets; a net marked ~ joins the
# neighbouring unit by a local strap instead of a row line
set diode_chain {
    nbias_deg ~c1 ~c2 ~c1 ~c2 ~c3 ~c4 ~c3 ~c4 ~c5 nbias_deg6 ~c5
    nbias_deg6 ~c7 ~c8 ~c7 ~c8 ~c9 ~c10 ~c9 ~c10 ~c11 ~c12 ~c11 ~c12 VSS
}
set unit [resistor_cell res_high_po_2p85 1.4]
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
    [list [list sink_1a $sink {*}[closed 4 nbias deg1 fold1] VSS] \
          [list sink_2a $sink {*}[closed 4 nbias deg2 fold2] VSS] \
          [list sink_2b $sink {*}[closed 4 nbias deg2 fold2] VSS] \
          [list sink_1b $sink {*}[closed 4 nbias deg1 fold1] VSS]] \
    $resistors \
]

begin $top

# rows, each below the last
set left_edge 2.0
set cursor 0.0
set all_lines {}
place_rows $rows

# local straps between neighbouring resistor terminals, on metal3
dict for {net ends} $straps {
    if {[llength $ends] != 2} {
        error "strap $net has [llength $ends] ends"
    }
    lassign $ends first second
    rect metal3 [lindex $first 0] [expr {[lindex $first 1] - 0.2}] [lindex $second 0] [expr {[lindex $first 1] + 0.2}]
}

# trunks, one per net, left of the rows
set trunk_x [trunks [lsort -unique [lmap line $all_lines {lindex $line 0}]] $all_lines]
trunk_bars $trunk_x

finish $top
quit -noprompt