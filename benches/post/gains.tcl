source [file join [file dirname [info script]] .. lib measure.tcl]

set path [file join $env(SIGNOFF_DIR) gains.txt]
if {![file readable $path]} {
    error "no $path: the deck stopped before its measurements"
}
set handle [open $path r]
set lines [split [read $handle] \n]
close $handle

# slope over the same 2.5 us on the lone unit and on the ctia
set interval 2.5e-6
set unit_current {}
set slopes {}
set stages {}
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
            set unit_current [lindex $fields 1]
        }
        code {
            if {[llength $fields] != 7} { error "garbled line in $path: $line" }
            lassign [lrange $fields 1 end] code current start end unit_start unit_end
            set unit [expr {$unit_current * $interval / ($unit_end - $unit_start)}]
            set ideal [expr {$current * $interval / (($code + 1) * $unit)}]
            set error [expr {100.0 * (($end - $start) / $ideal - 1.0)}]
            puts [format "code %2d  ramp %.4f V  error %+.3f %%" $code [expr {$end - $start}] $error]
            lappend slopes [expr {abs($error)}]
        }
        stage {
            if {[llength $fields] != 6} { error "garbled line in $path: $line" }
            lassign [lrange $fields 1 end] gain ctia_start ctia_end stage_start stage_end
            set measured [expr {-($stage_end - $stage_start) / ($ctia_end - $ctia_start)}]
            set error [expr {100.0 * ($measured / $gain - 1.0)}]
            puts [format "gain %g  measured %.4f  error %+.3f %%" $gain $measured $error]
            lappend stages [expr {abs($error)}]
        }
        default {
            error "unknown line in $path: $line"
        }
    }
}
if {$unit_current eq ""} {
    error "$path has no unit_current line"
}
if {[llength $slopes] != 16} {
    error "$path holds [llength $slopes] capacitor codes, expected 16"
}
if {[llength $stages] != 3} {
    error "$path holds [llength $stages] stage gains, expected 3"
}
puts [format "slope_err_pct = %.4f" [measure::largest $slopes]]
puts [format "stage_err_pct = %.4f" [measure::largest $stages]]
