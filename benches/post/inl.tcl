source [file join [file dirname [info script]] .. lib measure.tcl]

# the ramp counts from 500 ns after the gain stage's release, for 23 us
set stop 25.0e-6
set span 0.8

proc ramp {file start} {
    set times {}
    set outputs {}
    foreach row [measure::read_table [file join $::env(SIGNOFF_DIR) $file] 2] {
        lassign $row time output
        if {$time < $start || $time > $::stop} continue
        lappend times $time
        lappend outputs $output
    }
    if {[llength $times] < 100} {
        error "$file has [llength $times] points between $start and $::stop s"
    }
    if {[lindex $outputs end] <= [lindex $outputs 0]} {
        error "driver output of $file does not rise: photocurrent or chain polarity is wrong"
    }
    return [list $times $outputs]
}

# 1x at 10 nA, then 4x at 2.75 nA. The 4x loop's
# tracking lag builds up for about 1 us after release, a step that no held
# sample sees, so its fit starts 1 us later.
foreach {file start figure gain} {inl_out.dat 2.0e-6 inl_pct 1x inl4_out.dat 3.0e-6 inl_4x_pct 4x} {
    lassign [ramp $file $start] times outputs
    puts [format "ramp at %s from %.4f V to %.4f V" $gain [lindex $outputs 0] [lindex $outputs end]]
    puts [format "%s = %.4f" $figure [measure::inl_pct $times $outputs $span]]
}
