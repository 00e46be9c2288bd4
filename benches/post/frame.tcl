source [file join [file dirname [info script]] .. lib measure.tcl]

set vdd $env(SIGNOFF_VDD)
set unit_nominal 0.25e-12
set path [file join $env(SIGNOFF_DIR) frame.txt]
if {![file readable $path]} {
    error "no $path: the deck stopped before its measurements"
}
set handle [open $path r]
foreach line [split [read $handle] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    set values [lrange $fields 1 end]
    foreach value $values {
        if {[catch {measure::number $value}]} {
            error "garbled line in $path: $line"
        }
    }
    set table([lindex $fields 0]) $values
}
close $handle
foreach {key count} {frame_times 8 valid_times 5 sequence 5 held 5 unit 2 supply 1 stimulus 5} {
    if {![info exists table($key)]} {
        error "$path has no $key line"
    }
    if {[llength $table($key)] != $count} {
        error "$path: $key holds [llength $table($key)] values, expected $count (a failed measurement)"
    }
}
lassign $table(frame_times) t_blank t_full t_dark t_dark3 t_lit w_full w_dark w_lit
lassign $table(valid_times) valid_full valid_dark valid_dark3 valid_lit valid_first
lassign $table(sequence) smp_first rst_i_rise rst_s_rise rst_i_first rst_s_first
lassign $table(held) held_blank held_full held_dark held_dark3 held_lit
lassign $table(unit) unit_a unit_b
lassign $table(supply) supply
lassign $table(stimulus) full lit step1 step2 step3

# order of the frame, in clock cycles of 100 ns
proc cycles {from to} {
    expr {round(($to - $from) / 100e-9)}
}
proc expect {what got want} {
    if {$got != $want} {
        error "sequence: $what is $got cycles, expected $want"
    }
}
expect "window (release of rst_s to smp opening)" [cycles $w_full $t_full] 200
expect "lit window" [cycles $w_lit $t_lit] 200
expect "smp opening to valid rising" [cycles $t_full [expr {$valid_first}]] 4
expect "smp opening to valid falling" [cycles $t_full $valid_full] 14
expect "smp opening to rst_i rising" [cycles $smp_first $rst_i_rise] 1
expect "smp opening to rst_s rising" [cycles $smp_first $rst_s_rise] 15
expect "rst_i release to rst_s release" [cycles $rst_i_first $rst_s_first] 5
expect "frame" [cycles $t_full $t_dark] 225
expect "lit frame" [cycles $t_dark3 $t_lit] 225
expect "smp opening to valid falling, lit frame" [cycles $t_lit $valid_lit] 14
if {$valid_first < $t_blank} {
    error "sequence: valid rose before three blank frames had passed"
}
foreach step [list $step1 $step2 $step3] smp [list $t_blank $t_full $t_dark3] {
    if {$step < $smp + 150e-9 || $step > $smp + 1.9e-6} {
        error "photocurrent step at $step s lies outside the ctia reset after $smp s"
    }
}

# held output change against the dark frame at the same code and gain,
# over the window from the clamp's release to the sample
set unit_kit [expr {$full * 16e-6 / ($unit_b - $unit_a)}]
set change_full [expr {$held_full - $held_blank}]
set change_lit [expr {$held_lit - $held_dark3}]
set ideal_full [expr {1.0 * $full * ($t_full - $w_full) / 1.0}]
set ideal_lit [expr {4.0 * $lit * ($t_lit - $w_lit) / 4.0}]
set errors_nominal {}
set errors_kit {}
foreach change [list $change_full $change_lit] ideal [list $ideal_full $ideal_lit] {
    lappend errors_nominal [expr {100.0 * ($change * $unit_nominal / $ideal - 1.0)}]
    lappend errors_kit [expr {100.0 * ($change * $unit_kit / $ideal - 1.0)}]
}

puts [format "held blank %.4f V, full %.4f V, dark %.4f V, dark at code 3 and 4x %.4f V, lit %.4f V" $held_blank $held_full $held_dark $held_dark3 $held_lit]
puts [format "change full %.4f V, lit %.4f V; kit unit %.2f fF" $change_full $change_lit [expr {$unit_kit * 1e15}]]
puts [format "gain_err_pct = %.4f" [measure::worst_abs $errors_nominal]]
puts [format "track_err_pct = %.4f" [measure::worst_abs $errors_kit]]
puts [format "power_mw = %.4f" [expr {-$supply * $vdd * 1e3}]]
puts [format "carry_pct = %.4f" [expr {100.0 * ($held_dark - $held_blank) / $change_full}]]
