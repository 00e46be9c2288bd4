source [file join [file dirname [info script]] .. lib measure.tcl]

set path [file join $env(SIGNOFF_DIR) stage.txt]
if {![file readable $path]} {
    error "no $path: the deck stopped before its measurements"
}
set handle [open $path r]
set lines [split [read $handle] \n]
close $handle

set frames [dict create]
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    if {[lindex $fields 0] ne "stage"} {
        error "unknown line in $path: $line"
    }
    lassign [measure::stage_line [lrange $fields 1 end] 20e-6] gain frame change held
    if {[dict exists $frames $gain,$frame]} {
        error "$path repeats frame $frame at gain $gain"
    }
    dict set frames $gain,$frame [list $change $held]
}

# held change against the input change from clamp to sample, both less the dark frame
set stages {}
foreach row [measure::stage_errors $frames {1 2 4}] {
    lassign $row gain change held measured error
    puts [format "gain %g  input %.4f V  held %.4f V  measured %.4f  error %+.3f %%" $gain $change $held $measured $error]
    lappend stages [expr {abs($error)}]
}
puts [format "stage_err_pct = %.4f" [measure::largest $stages]]
