source [file join [file dirname [info script]] .. lib measure.tcl]

set path [file join $env(SIGNOFF_DIR) gains.txt]
if {![file readable $path]} {
    error "no $path: the deck stopped before its measurements"
}
set handle [open $path r]
set lines [split [read $handle] \n]
close $handle

set window 20e-6
set unit_current {}
set code_times {}
set slopes {}
set frames [dict create]
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    foreach value [lrange $fields 1 end] {
        if {[catch {measure::number $value}]} {
            error "garbled line in $path: $line"
        }
    }
    switch -- [lindex $fields 0] {
        unit_current {
            if {[llength $fields] != 2} { error "garbled line in $path: $line" }
            set unit_current [lindex $fields 1]
        }
        code_times {
            if {[llength $fields] != 5} { error "garbled line in $path: $line" }
            set code_times [lrange $fields 1 end]
        }
        code {
            if {[llength $fields] != 9} { error "garbled line in $path: $line" }
            if {$unit_current eq "" || $code_times eq ""} {
                error "$path gives a code before unit_current and code_times"
            }
            lassign [lrange $fields 1 end] code current dark_a dark_b lit_a lit_b unit_a unit_b
            lassign $code_times dark_from dark_to lit_from lit_to
            set unit [expr {$unit_current * ($lit_to - $lit_from) / ($unit_b - $unit_a)}]
            set dark [expr {($dark_b - $dark_a) / ($dark_to - $dark_from)}]
            set slope [expr {($lit_b - $lit_a) / ($lit_to - $lit_from) - $dark}]
            set ideal [expr {$current / (($code + 1) * $unit)}]
            set error [expr {100.0 * ($slope / $ideal - 1.0)}]
            puts [format "code %2d  slope %.4f V/us  dark %+.4f mV/us  error %+.3f %%" $code [expr {$slope * 1e-6}] [expr {$dark * 1e-3}] $error]
            lappend slopes [expr {abs($error)}]
        }
        stage {
            lassign [measure::stage_line [lrange $fields 1 end] $window] gain frame change held
            dict set frames $gain,$frame [list $change $held]
        }
        default {
            error "unknown line in $path: $line"
        }
    }
}
if {[llength $slopes] != 16} {
    error "$path holds [llength $slopes] capacitor codes, expected 16"
}

# held change against the ctia change from clamp to sample, both less the dark frame
set stages {}
foreach row [measure::stage_errors $frames {1 2 4}] {
    lassign $row gain change held measured error
    puts [format "gain %g  ctia %.4f V  held %.4f V  measured %.4f  error %+.3f %%" $gain $change $held $measured $error]
    lappend stages [expr {abs($error)}]
}
puts [format "slope_err_pct = %.4f" [measure::largest $slopes]]
puts [format "stage_err_pct = %.4f" [measure::largest $stages]]
