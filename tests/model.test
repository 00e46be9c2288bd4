package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [makeDirectory model_scratch]

set image [file join $scratch smoke.vvp]
exec iverilog -g2012 -Wall -o $image [file join $root model channel_model.sv] [file join $root tests model smoke_tb.sv] 2>@1

proc nominal {} {
    set handle [open [file join $::root model nominal.params] r]
    set text [read $handle]
    close $handle
    return $text
}

# nominal parameters with one line replaced, or a line added when the pattern is empty
proc params {name pattern replacement} {
    set text [nominal]
    if {$pattern eq ""} {
        append text $replacement\n
    } elseif {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    set path [file join $::scratch $name.params]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc smoke {path} {
    if {[catch {exec vvp -n $::image +params=$path 2>@1} output]} {
        return "fails: $output"
    }
    if {![regexp -line {^failures = (\d+)$} $output -> count]} {
        return "no count: $output"
    }
    return "failures $count"
}

test model-1 {nominal parameters give G I T / (N C) in every smoke frame} {
    smoke [file join $root model nominal.params]
} {failures 0}

test model-2 {a comment after a value is dropped} {
    smoke [params comment {^vref .*$} {vref 0.45   # pin level}]
} {failures 0}

test model-3 {a stage gain off by a factor of two is seen} {
    smoke [params half {^stage_gain_4 .*$} {stage_gain_4 2}]
} {failures 2}

test model-4 {a driver gain of minus one is seen} {
    smoke [params sign {^driver_gain .*$} {driver_gain -1}]
} {failures 4}

test model-5 {a garbled value fails} -body {
    smoke [params garbled {^ctia_lag_0 .*$} {ctia_lag_0 0x}]
} -match glob -result {fails:*is not 'name value'*}

test model-6 {a line of three fields fails} -body {
    smoke [params three {^ctia_lag_0 .*$} {ctia_lag_0 0 1}]
} -match glob -result {fails:*is not 'name value'*}

test model-7 {an unknown name fails} -body {
    smoke [params unknown {} {ctia_lagg 0}]
} -match glob -result {fails:*unknown parameter ctia_lagg*}

test model-8 {a missing name fails} -body {
    smoke [params missing {^driver_gain .*$} {}]
} -match glob -result {fails:*driver_gain is missing*}

test model-9 {a repeated name fails} -body {
    smoke [params repeated {} {vref 0.45}]
} -match glob -result {fails:*repeats vref*}

test model-10 {a missing file fails} -body {
    smoke [file join $scratch none.params]
} -match glob -result {fails:*cannot open*}

test model-11 {a name without a value fails} -body {
    smoke [params bare {^ctia_lag_0 .*$} {ctia_lag_0}]
} -match glob -result {fails:*is not 'name value'*}

# fitting library
source [file join $root model fit_lib.tcl]

proc records_file {name text} {
    set path [file join $::scratch $name.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# a divider whose operating point is echoed to a record file
proc divider_deck {name top} {
    set deck [file join $::scratch $name.sp]
    set handle [open $deck w]
    puts $handle "divider $name\nv1 a 0 $top\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho $name \$&v(b) > [file join $::scratch $name.txt]\n.endc\n.end"
    close $handle
    return [list $deck [file join $::scratch $name.log]]
}

test ngspice-1 {two decks run side by side, each to its own records} {
    fit::ngspice_all [concat [divider_deck left 1.0] [divider_deck right 3.0]]
    list [string trim [measure::contents [file join $scratch left.txt] records]] \
        [string trim [measure::contents [file join $scratch right.txt] records]]
} {{left 0.5} {right 1.5}}

test ngspice-2 {an error in one deck voids the runs} -body {
    set runs [concat [divider_deck good 1.0] [divider_deck broken 1.0]]
    set handle [open [lindex $runs 2] w]
    puts $handle "broken\nv1 a 0 1\nx1 a 0 nokit_cell\n.control\nop\n.endc\n.end"
    close $handle
    fit::ngspice_all $runs
} -returnCodes error -match glob -result {*broken*}

test ngspice-3 {a deck without its log fails} -body {
    fit::ngspice_all [list [lindex [divider_deck lone 1.0] 0]]
} -returnCodes error -match glob -result {*deck and log pairs*}

test records-1 {records by key, in order} {
    set path [records_file good "start\ncode 0 1e-8\ncode 1 2E-08\n"]
    dict get [fit::records $path {start 0 code 2}] code
} {{0 1e-8} {1 2E-08}}

test records-2 {an unknown key fails} -body {
    fit::records [records_file unknown "cod 0 1e-8\n"] {code 2}
} -returnCodes error -match glob -result {*unknown record cod}

test records-3 {a short record fails} -body {
    fit::records [records_file short "code 0\n"] {code 2}
} -returnCodes error -match glob -result {*holds 1 values, expected 2}

test records-4 {a word fails} -body {
    fit::records [records_file word "code 0 failed\n"] {code 2}
} -returnCodes error -match glob -result {*'failed' is not a number}

test records-5 {a missing file fails} -body {
    fit::records [file join $scratch none.txt] {code 2}
} -returnCodes error -match glob -result {no records *}

# e = -x / A with A of 1000 below 0.5 V and 4000 above
proc ramp {} {
    set xs {}
    set es {}
    set e 0.0
    for {set step 0} {$step <= 100} {incr step} {
        set x [expr {$step * 0.01}]
        lappend xs $x
        lappend es $e
        set e [expr {$e - 0.01 / ($x < 0.5 ? 1000.0 : 4000.0)}]
    }
    list $xs $es
}

test open_loop_gains-1 {known gains at two levels, in both orders} {
    lassign [ramp] xs es
    set low [fit::open_loop_gains $xs $es {0.2 0.8} 0.05]
    set high [fit::open_loop_gains $xs $es {0.8 0.2} 0.05]
    list [lmap gain $low {format %.0f $gain}] [lmap gain $high {format %.0f $gain}]
} {{1000 4000} {4000 1000}}

test open_loop_gains-2 {an error that rises with the output fails} -body {
    lassign [ramp] xs es
    fit::open_loop_gains $xs [lmap e $es {expr {-$e}}] {0.2} 0.05
} -returnCodes error -match glob -result {*does not fall*}

test open_loop_gains-3 {a level off the ramp fails} -body {
    lassign [ramp] xs es
    fit::open_loop_gains $xs $es {1.5} 0.05
} -returnCodes error -match glob -result {fewer than three*}

# a ramp of 40 mV/us that started at 1 us and lags by 0.3 us reads
# 40e3 * (6 - 1 - 0.3) us at 6 us
test ramp_lag-1 {a known lag} {
    format %.4g [fit::ramp_lag [expr {40e3 * 4.7e-6}] 6e-6 40e3 1e-6]
} 3e-07

test ramp_lag-2 {a falling ramp with its lag} {
    format %.4g [fit::ramp_lag [expr {-40e3 * 4.7e-6}] 6e-6 -40e3 1e-6]
} 3e-07

test ramp_lag-3 {a ramp ahead of its start fails} -body {
    fit::ramp_lag [expr {40e3 * 5.5e-6}] 6e-6 40e3 1e-6
} -returnCodes error -match glob -result {*outside 0*}

test ramp_lag-4 {a flat ramp fails} -body {
    fit::ramp_lag 0.1 6e-6 0 1e-6
} -returnCodes error -match glob -result {*no slope}

test held-1 {held outputs in order} {
    fit::held "held 0 0.5\nnoise\nheld 1 0.75\n" 2
} {0.5 0.75}

test held-2 {a missing frame fails} -body {
    fit::held "held 0 0.5\n" 2
} -returnCodes error -match glob -result {*printed 1 held outputs, expected 2}

test held-3 {frames out of order fail} -body {
    fit::held "held 1 0.5\nheld 0 0.75\n" 2
} -returnCodes error -match glob -result {*out of order}

test sweep_span-1 {full scale where the reach exceeds it} {
    fit::sweep_span 1.2 0.8 0.01
} 0.8

test sweep_span-2 {the reach less the margin where it is short} {
    format %.3f [fit::sweep_span 0.7 0.8 0.01]
} 0.690

test sweep_span-3 {a setting that barely moves fails} -body {
    fit::sweep_span 0.015 0.8 0.01
} -returnCodes error -match glob -result {*reaches only*}

test write_params-1 {parameters round-trip through the model's reader} {
    set ::env(SIGNOFF_CORNER) tt
    set names {}
    set values [dict create]
    set handle [open [file join $root model nominal.params] r]
    foreach line [split [read $handle] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        lappend names [lindex $line 0]
        dict set values [lindex $line 0] [lindex $line 1]
    }
    close $handle
    set path [file join $scratch written.params]
    fit::write_params $path $names $values
    smoke $path
} {failures 0}

test write_params-2 {a name without a value fails} -body {
    set ::env(SIGNOFF_CORNER) tt
    fit::write_params [file join $scratch partial.params] {vref vrefs} [dict create vref 0.45]
} -returnCodes error -match glob -result {no fitted value for vrefs}

removeDirectory model_scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
