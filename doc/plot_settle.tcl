# draws doc/settle.png from the settle bench's output at one corner:
#   tclsh doc/plot_settle.tcl build/signoff/readout.sim.settle/spec/settle/tt tt
source [file join [file dirname [info script]] chart.tcl]
source [file join [file dirname [info script]] .. benches lib measure.tcl]

lassign $argv folder corner
set rows [measure::read_table [file join $folder settle.dat] 2]

proc column {rows start stop index} {
    set values {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $start && $time <= $stop} {
            lappend values [lindex $row $index]
        }
    }
    return $values
}

# final level: the last sample before the next event
proc final {rows stop} {
    lindex [column $rows [expr {$stop - 20e-9}] $stop 1] end
}

chart::begin 900 420
set wave [chart::panel 80 40 430 320 1 9 0.3 1.4 \
    "driver output into 5 pF at $corner" "time (us)" "OUT (V)" {1 3 5 7 9} {0.4 0.6 0.8 1 1.2 1.4}]
chart::line $wave [lmap t [column $rows 1e-6 9e-6 0] {expr {$t * 1e6}}] [column $rows 1e-6 9e-6 1] #17202a 1.0

set error [chart::panel 530 40 870 320 0 400 -5 5 \
    "error from the final level" "time from the event (ns)" "error (mV)" {0 100 200 300 400} {-5 -3 -1 0 1 3 5}]
set key {}
foreach {name start stop colour} {
    "0.8 V step up" 1.5e-6 3.5e-6 #2471a3
    "0.8 V step down" 3.5e-6 5.5e-6 #229954
    "adc kick from 1.25 V" 6e-6 7e-6 #c0392b
    "adc kick from 0.45 V" 8e-6 9e-6 #d35400
} {
    set level [final $rows $stop]
    set times [lmap t [column $rows $start [expr {$start + 400e-9}] 0] {expr {($t - $start) * 1e9}}]
    set errors [lmap v [column $rows $start [expr {$start + 400e-9}] 1] {expr {max(-5.0, min(5.0, ($v - $level) * 1e3))}}]
    chart::line $error $times $errors $colour
    lappend key $name $colour
}
chart::key 700 230 $key
set figures [chart::figures [file join $folder post.log]]
chart::text 480 372 [format "settle %.1f ns to 1 mV at %s (limit 250 ns), errors clipped at 5 mV" [dict get $figures settle_ns] $corner] 11
chart::write [file join [file dirname [info script]] settle.png] "doc/plot_settle.tcl from the settle bench at $corner"
