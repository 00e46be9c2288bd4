source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
set tolerance 1e-3
set step_nominal 0.8
set step_slack 0.04

# edge times from the log
set handle [open [file join $folder run.log] r]
set log [read $handle]
close $handle
if {![regexp -line {^edges\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log -> first second end]} {
    puts stderr "no edges line in run.log"
    exit 1
}
foreach time [list $first $second $end] {
    if {![string is double -strict $time]} {
        puts stderr "garbled edges line in run.log"
        exit 1
    }
}

if {![regexp -line {^kicks\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log -> kick_up kick_up_end kick_down kick_down_end]} {
    puts stderr "no kicks line in run.log"
    exit 1
}
foreach time [list $kick_up $kick_up_end $kick_down $kick_down_end] {
    if {![string is double -strict $time]} {
        puts stderr "garbled kicks line in run.log"
        exit 1
    }
}

set rows [measure::read_table [file join $folder settle.dat] 2]

proc slice {rows start stop} {
    set part {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $start && $time < $stop} {
            lappend part $row
        }
    }
    return $part
}

# mean of the last 100 ns before a time, and its spread
proc level {rows stop} {
    set part [slice $rows [expr {$stop - 100e-9}] $stop]
    if {[llength $part] < 10} {
        error "too few points before [format %.3g $stop] s"
    }
    set values {}
    foreach row $part { lappend values [lindex $row 1] }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / [llength $values]}]
    set spread [expr {[measure::largest $values] - [measure::least $values]}]
    return [list $mean $spread]
}

# each level must be flat to a fifth of the tolerance before the next edge,
# so the settling is judged against a true final value
set times [list $first $second $end]
set levels {}
foreach stop $times {
    lassign [level $rows $stop] mean spread
    if {$spread > $tolerance / 5} {
        puts stderr [format "output still moves %.3g mV in the 100 ns before %.3g s" [expr {$spread * 1e3}] $stop]
        exit 1
    }
    lappend levels $mean
}
lassign $levels start high low

# the output rises for the falling input, then falls back
set results {}
foreach name {rise fall} edge [list $first $second] stop [list $second $end] from [list $start $high] final [list $high $low] sign {1 -1} {
    set step [expr {$sign * ($final - $from)}]
    if {abs($step - $step_nominal) > $step_slack} {
        puts stderr [format "%s step of %.4f V is not the %.2f V step" $name [expr {$final - $from}] [expr {$sign * $step_nominal}]]
        exit 1
    }
    set time [measure::settle_time [slice $rows $edge $stop] $edge $final $tolerance]
    puts [format "edge %s %.4f V to %.4f V in %.1f ns" $name $from $final [expr {$time * 1e9}]]
    lappend results $time
}
# adc kicks: the capacitor comes in from the far end of the range, and the
# output must return to the level it held before. A peak under 0.2 V means the
# capacitor did not connect; the driver, which sinks far more than its 150 uA
# source, holds the up kick to about 0.3 V at ss_cold
set kick_least 0.2
foreach name {up down} kick [list $kick_up $kick_down] stop [list $kick_up_end $kick_down_end] sign {1 -1} {
    lassign [level $rows $kick] before
    lassign [level $rows $stop] mean spread
    if {$spread > $tolerance / 5} {
        puts stderr [format "output still moves %.3g mV in the 100 ns before %.3g s" [expr {$spread * 1e3}] $stop]
        exit 1
    }
    if {abs($mean - $before) > $tolerance} {
        puts stderr [format "output after the %s kick is %.4f V, not the %.4f V it held" $name $mean $before]
        exit 1
    }
    set part [slice $rows $kick $stop]
    set peak 0.0
    foreach row $part {
        set peak [expr {max($peak, $sign * ([lindex $row 1] - $mean))}]
    }
    if {$peak < $kick_least} {
        puts stderr [format "the %s kick moves the output only %.4f V" $name $peak]
        exit 1
    }
    set time [measure::settle_time $part $kick $mean $tolerance]
    puts [format "kick %s at %.4f V, peak %.4f V, in %.1f ns" $name $mean $peak [expr {$time * 1e9}]]
    lappend results $time
}
puts [format "settle_ns = %.2f" [expr {[measure::largest $results] * 1e9}]]
