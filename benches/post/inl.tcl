source [file join [file dirname [info script]] .. lib measure.tcl]

# the ramp counts from 500 ns after the gain stage's release, for 23 us
set start 2.0e-6
set stop 25.0e-6
set span 0.8

set times {}
set outputs {}
foreach row [measure::read_table [file join $env(SIGNOFF_DIR) inl_out.dat] 2] {
    lassign $row time output
    if {$time < $start || $time > $stop} continue
    lappend times $time
    lappend outputs $output
}
if {[llength $times] < 100} {
    error "inl ramp has [llength $times] points between $start and $stop s"
}
if {[lindex $outputs end] <= [lindex $outputs 0]} {
    error "driver output does not rise: photocurrent or chain polarity is wrong"
}
puts [format "ramp from %.4f V to %.4f V" [lindex $outputs 0] [lindex $outputs end]]
puts [format "inl_pct = %.4f" [measure::inl_pct $times $outputs $span]]
