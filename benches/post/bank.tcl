source [file join [file dirname [info script]] .. lib measure.tcl]

set path [file join $env(SIGNOFF_DIR) bank.txt]
set text [measure::contents $path "code file"]

set unit_current {}
set errors {}
foreach line [split $text \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    switch -- [lindex $fields 0] {
        unit_current {
            if {[llength $fields] != 2} { error "garbled line in $path: $line" }
            set unit_current [lindex $fields 1]
        }
        code {
            if {[llength $fields] != 7 || $unit_current eq ""} { error "garbled line in $path: $line" }
            lassign [lrange $fields 1 end] code current start end unit_start unit_end
            if {[catch {measure::code_error $code $current $start $end $unit_current $unit_start $unit_end} error]} {
                error "garbled line in $path: $line ($error)"
            }
            puts [format "code %2d  ramp %.4f V  error %+.3f %%" $code [expr {$end - $start}] $error]
            lappend errors [expr {abs($error)}]
        }
        default {
            error "unknown line in $path: $line"
        }
    }
}
if {[llength $errors] != 16} {
    error "$path holds [llength $errors] codes, expected 16"
}
puts [format "slope_err_pct = %.4f" [measure::largest $errors]]
