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

removeDirectory model_scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
