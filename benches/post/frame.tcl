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
foreach {key count} {frame_times 11 windows 4 valid_times 4 sequence 5 held 11 unit 2 supply 1 stimulus 10} {
    if {![info exists table($key)]} {
        error "$path has no $key line"
    }
    if {[llength $table($key)] != $count} {
        error "$path: $key holds [llength $table($key)] values, expected $count (a failed measurement)"
    }
}
lassign $table(frame_times) t_blank t_dark_a t_full t_dark_b t_dark4 t_lit4 t_over t_dark_over t_dark_over2 t_dark3 t_lit3
lassign $table(windows) w_full w_lit4 w_lit3 w_over
lassign $table(valid_times) valid_full valid_lit4 valid_lit3 valid_first
lassign $table(sequence) smp_first rst_i_rise rst_s_rise rst_i_first rst_s_first
lassign $table(held) held_blank held_dark_a held_full held_dark_b held_dark4 held_lit4 held_over held_dark_over held_dark_over2 held_dark3 held_lit3
lassign $table(unit) unit_a unit_b
lassign $table(supply) supply
lassign $table(stimulus) full lit4 lit3 step1 step2 step3 step4 step5 step6 over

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
expect "window at code 0 and 4x" [cycles $w_lit4 $t_lit4] 200
expect "window at code 3 and 4x" [cycles $w_lit3 $t_lit3] 200
expect "overloaded window" [cycles $w_over $t_over] 200
expect "smp opening to valid falling" [cycles $t_full $valid_full] 14
expect "smp opening to valid falling at code 0 and 4x" [cycles $t_lit4 $valid_lit4] 14
expect "smp opening to valid falling at code 3 and 4x" [cycles $t_lit3 $valid_lit3] 14
expect "smp opening to valid rising" [cycles $t_dark_a $valid_first] 4
expect "smp opening to rst_i rising" [cycles $smp_first $rst_i_rise] 1
expect "smp opening to rst_s rising" [cycles $smp_first $rst_s_rise] 15
expect "rst_i release to rst_s release" [cycles $rst_i_first $rst_s_first] 7
set times [list $t_blank $t_dark_a $t_full $t_dark_b $t_dark4 $t_lit4 $t_over $t_dark_over $t_dark_over2 $t_dark3 $t_lit3]
foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
    expect "frame" [cycles $earlier $later] 225
}
if {$valid_first < $t_blank} {
    error "sequence: valid rose before three blank frames had passed"
}
foreach step [list $step1 $step2 $step3 $step4 $step5 $step6] smp [list $t_dark_a $t_full $t_dark4 $t_lit4 $t_over $t_dark3] {
    if {$step < $smp + 150e-9 || $step > $smp + 1.7e-6} {
        error "photocurrent step at $step s lies outside the ctia reset after $smp s"
    }
}

# held output change against the dark frame at the same code and gain, over
# the window from the clamp's release to the sample, as gain * current * window / code units
set unit_kit [expr {$full * 16e-6 / ($unit_b - $unit_a)}]
set changes [list [expr {$held_full - $held_dark_a}] [expr {$held_lit4 - $held_dark4}] [expr {$held_lit3 - $held_dark3}]]
set ideals [list \
    [expr {1.0 * $full * ($t_full - $w_full) / 1.0}] \
    [expr {4.0 * $lit4 * ($t_lit4 - $w_lit4) / 1.0}] \
    [expr {4.0 * $lit3 * ($t_lit3 - $w_lit3) / 4.0}]]
set errors_nominal {}
set errors_kit {}
foreach change $changes ideal $ideals name {full "code 0 at 4x" "code 3 at 4x"} {
    set nominal [expr {100.0 * ($change * $unit_nominal / $ideal - 1.0)}]
    set kit [expr {100.0 * ($change * $unit_kit / $ideal - 1.0)}]
    puts [format "change %-13s %.4f V, against 0.25 pF %+.3f %%, against the kit unit %+.3f %%" $name $change $nominal $kit]
    lappend errors_nominal $nominal
    lappend errors_kit $kit
}

puts [format "held blank %.4f V, dark %.4f V, full %.4f V, dark %.4f V" $held_blank $held_dark_a $held_full $held_dark_b]
puts [format "held at code 0 and 4x: dark %.4f V, lit %.4f V; at code 3 and 4x: dark %.4f V, lit %.4f V" $held_dark4 $held_lit4 $held_dark3 $held_lit3]
puts [format "kit unit %.2f fF" [expr {$unit_kit * 1e15}]]
puts [format "gain_err_pct = %.4f" [measure::worst_abs $errors_nominal]]
puts [format "track_err_pct = %.4f" [measure::worst_abs $errors_kit]]
puts [format "power_mw = %.4f" [expr {-$supply * $vdd * 1e3}]]
puts [format "carry_pct = %.4f" [expr {100.0 * ($held_dark_b - $held_dark_a) / [lindex $changes 0]}]]
puts [format "drift_mv = %.4f" [expr {1e3 * ($held_blank - $held_dark_a)}]]

# overload at code 0 and 4x: each dark frame after the overloaded window against
# the dark frame before the lit one, in % of the full-scale change at code 0 and
# 1x as carry_pct. The figure is the first frame's magnitude, since the shift can
# take either sign.
if {$over < 10.0 * $lit4} {
    error "overload current $over A is under ten times the 4x full scale"
}
if {$held_over - $held_dark4 < [lindex $changes 0]} {
    error "the overloaded frame did not reach full scale"
}
set overload [expr {100.0 * ($held_dark_over - $held_dark4) / [lindex $changes 0]}]
set second [expr {100.0 * ($held_dark_over2 - $held_dark4) / [lindex $changes 0]}]
puts [format "overload: first dark frame %+.4f %%, second %+.4f %%" $overload $second]
puts [format "overload_carry_pct = %.4f" [expr {abs($overload)}]]
