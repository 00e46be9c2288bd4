package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
set scratch [makeDirectory posts_scratch]

proc run_post {script folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    if {[catch {exec tclsh [file join $::root benches post $script] 2>@1} output]} {
        return "fails $output"
    }
    return $output
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return $value
}

# copy of a case with one line replaced
proc variant {case name pattern replacement} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::cases $case] $folder
    set path [file join $folder frame.txt]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -line $pattern $text $replacement text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

test frame-1 {known frame gives its errors} {
    set output [run_post frame.tcl [file join $cases frame_ok]]
    list [figure $output gain_err_pct] [figure $output track_err_pct] \
        [figure $output power_mw] [figure $output carry_pct] [figure $output drift_mv]
} {2.5000 12.7500 0.3600 0.0750 -8.0000}

test frame-2 {a window one cycle short fails} -body {
    run_post frame.tcl [variant frame_ok short {^windows (\S+)} {windows 0.00011125259}]
} -match glob -result {fails *window*}

test frame-3 {valid during the blank frames fails} -body {
    run_post frame.tcl [variant frame_ok early {^(valid_times \S+ \S+ \S+) \S+} {\1 4.3e-05}]
} -match glob -result {fails *}

test frame-4 {a photocurrent step outside the ctia reset fails} -body {
    run_post frame.tcl [variant frame_ok step {^stimulus (\S+) (\S+) (\S+) \S+} {stimulus \1 \2 \3 8.62e-05}]
} -match glob -result {fails *outside the ctia reset*}

test frame-5 {a garbled value fails} -body {
    run_post frame.tcl [variant frame_ok garbled {^supply .*} {supply nan}]
} -match glob -result {fails *garbled*}

test frame-6 {a missing line fails} -body {
    run_post frame.tcl [variant frame_ok missing {^unit .*} {}]
} -match glob -result {fails *no unit line*}

test frame-8 {a failed measurement leaves a short line, which fails} -body {
    run_post frame.tcl [variant frame_ok failed {^held (\S+) (\S+) (\S+)} {held \1 \2}]
} -match glob -result {fails *failed measurement*}

test frame-7 {no measurements fail} -body {
    run_post frame.tcl [makeDirectory empty_frame $scratch]
} -match glob -result {fails *stopped before*}

test overload-1 {overload carry of a known frame, with its sign in the detail line} {
    set output [run_post frame.tcl [file join $cases frame_ok]]
    list [figure $output overload_carry_pct] [regexp {first dark frame -0\.2000 %, second \+0\.0125 %} $output]
} {0.2000 1}

test overload-2 {overload carry takes the first dark frame, not the second} {
    set folder [variant frame_ok order {^(held( \S+){7}) \S+ \S+} {\1 0.4701 0.4684}]
    figure [run_post frame.tcl $folder] overload_carry_pct
} {0.0125}

test overload-3 {an overloaded frame below full scale fails} -body {
    run_post frame.tcl [variant frame_ok weak {^(held( \S+){6}) \S+} {\1 1.0}]
} -match glob -result {fails *did not reach full scale*}

test overload-4 {an overload current under ten times full scale fails} -body {
    run_post frame.tcl [variant frame_ok small {^(stimulus( \S+){9}) \S+} {\1 2e-8}]
} -match glob -result {fails *under ten times*}

test overload-5 {a stimulus line without the overload current fails} -body {
    run_post frame.tcl [variant frame_ok no_overload {^(stimulus( \S+){9}) \S+} {\1}]
} -match glob -result {fails *failed measurement*}

# loop gains of known margins: integrator with a pole at its unity
# frequency (51.8 deg), and a single pole (90 deg)
proc loop_file {folder name pole} {
    set handle [open [file join $folder $name] w]
    for {set k 0} {$k <= 400} {incr k} {
        set freq [expr {10.0 * pow(10.0, $k / 50.0)}]
        set x [expr {$freq / $pole}]
        set w [expr {$freq / 1.0}]
        # 1e6 / ((1 + jf) (1 + jx))
        set re [expr {1e6 * (1.0 - $w * $x) / ((1.0 + $w * $w) * (1.0 + $x * $x))}]
        set im [expr {-1e6 * ($w + $x) / ((1.0 + $w * $w) * (1.0 + $x * $x))}]
        puts $handle "$freq $re $im"
    }
    close $handle
}

proc loop_case {name first second {levels "level ctia_out 0.45 0.40 1.40"}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    loop_file $folder loop_a.dat $first
    loop_file $folder loop_b.dat $second
    set handle [open [file join $folder run.log] w]
    puts $handle $levels
    close $handle
    return $folder
}

test loop-1 {least margin in either order} {
    set one [figure [run_post loop.tcl [loop_case order1 1e6 1e12]] pm_deg]
    set two [figure [run_post loop.tcl [loop_case order2 1e12 1e6]] pm_deg]
    list [expr {abs($one - 51.83) < 0.5}] [expr {abs($two - 51.83) < 0.5}]
} {1 1}

test loop-2 {a level out of range fails} -body {
    run_post loop.tcl [loop_case railed 1e6 1e12 "level ctia_out 1.75 0.40 1.40"]
} -match glob -result {fails *outside*}

test loop-3 {no loop files fail} -body {
    set folder [makeDirectory noloop $scratch]
    set handle [open [file join $folder run.log] w]
    puts $handle "level ctia_out 0.45 0.40 1.40"
    close $handle
    run_post loop.tcl $folder
} -match glob -result {fails *no loop gain files*}

# driver output: 0.45 V, up 0.8 V at 1.5 us, back at 3.5 us, first order;
# the adc kicks it up 0.6 V at 6 us, the input steps it up at 7.1 us, and the
# adc kicks it down 0.7 V at 8 us
proc settle_case {name rise fall {step 0.8} {kick_up 10e-9} {kick_down 10e-9} {kick 1.0}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder settle.dat] w]
    for {set k 0} {$k <= 9000} {incr k} {
        set time [expr {$k * 1e-9}]
        if {$time < 1.5e-6} {
            set value 0.45
        } elseif {$time < 3.5e-6} {
            set value [expr {0.45 + $step * (1.0 - exp(-($time - 1.5e-6) / $rise))}]
        } elseif {$time < 6e-6} {
            set value [expr {0.45 + $step * exp(-($time - 3.5e-6) / $fall)}]
        } elseif {$time < 7.1e-6} {
            set value [expr {0.45 + $step * exp(-2.5e-6 / $fall) + $kick * 0.6 * exp(-($time - 6e-6) / $kick_up)}]
        } elseif {$time < 8e-6} {
            set value [expr {1.25 - 0.8 * exp(-($time - 7.1e-6) / 20e-9)}]
        } else {
            set value [expr {1.25 - $kick * 0.7 * exp(-($time - 8e-6) / $kick_down)}]
        }
        puts $handle "$time $value"
    }
    close $handle
    set handle [open [file join $folder run.log] w]
    puts $handle "edges 1.5e-6 3.5e-6 5.5e-6"
    puts $handle "kicks 6e-6 7e-6 8e-6 9e-6"
    close $handle
    return $folder
}

test settle-1 {slower edge in either order} {
    set one [figure [run_post settle.tcl [settle_case slow_fall 20e-9 25e-9]] settle_ns]
    set two [figure [run_post settle.tcl [settle_case slow_rise 25e-9 20e-9]] settle_ns]
    set want [expr {25.0 * log(800.0)}]
    list [expr {abs($one - $want) < 1.0}] [expr {abs($two - $want) < 1.0}]
} {1 1}

test settle-2 {a half-size step fails} -body {
    run_post settle.tcl [settle_case half 20e-9 20e-9 0.4]
} -match glob -result {fails *step*}

test settle-3 {a log with no edges fails} -body {
    set folder [settle_case noedges 20e-9 20e-9]
    set handle [open [file join $folder run.log] w]
    puts $handle "kicks 6e-6 7e-6 8e-6 9e-6"
    close $handle
    run_post settle.tcl $folder
} -match glob -result {fails *no edges*}

test settle-4 {an output still moving fails} -body {
    run_post settle.tcl [settle_case slow 400e-9 400e-9]
} -match glob -result {fails *still moves*}

# codes with a known slope error: code 5 reads 0.5 % high, code 9 0.8 % low,
# over a dark ramp of 1 mV/us at code 0 and 0.1 mV/us above it; held gains of
# 1, 0.25 % low and stage_gain over a dark change of 1 mV
proc gains_case {name {codes 16} {stage_gain 3.98} {high 1.005} {low 0.992}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder gains.txt] w]
    puts $handle "unit_current 20e-9"
    puts $handle "code_times 1.5e-6 3e-6 3.8e-6 5.3e-6"
    for {set code 0} {$code < $codes} {incr code} {
        set current [expr {20e-9 * ($code + 1)}]
        set dark [expr {$code == 0 ? 1e3 : 1e2}]
        set ramp [expr {$current * 1.5e-6 / (($code + 1) * 0.26e-12)}]
        set scale [expr {$code == 5 ? $high : ($code == 9 ? $low : 1.0)}]
        set lit_a [expr {0.5 + $dark * 3.8e-6}]
        puts $handle "code $code $current 0.46 [expr {0.46 + $dark * 1.5e-6}] $lit_a [expr {$lit_a + $ramp * $scale + $dark * 1.5e-6}] 0.1 [expr {0.1 + 20e-9 * 1.5e-6 / 0.26e-12}]"
    }
    foreach gain {1 2 4} held [list 0.44 [expr {1.24 - 0.4 * 2 * 0.9975}] [expr {1.24 - 0.2 * $stage_gain}]] {
        puts $handle "stage $gain 0 1.0008e-06 2.10008e-05 0.46 0.461 1.24"
        set change [expr {0.8 / $gain}]
        puts $handle "stage $gain 1 1.0008e-06 2.10008e-05 0.47 [expr {0.471 + $change}] $held"
    }
    close $handle
    return $folder
}

test gains-1 {largest code and stage errors, dark subtracted} {
    set output [run_post gains.tcl [gains_case known]]
    list [figure $output slope_err_pct] [figure $output stage_err_pct]
} {0.8000 0.5000}

test gains-2 {a stage error above the others is the one printed} {
    figure [run_post gains.tcl [gains_case high_stage 16 4.06]] stage_err_pct
} 1.5000

test gains-3 {a missing code fails} -body {
    run_post gains.tcl [gains_case short 15]
} -match glob -result {fails *15 capacitor codes*}

test gains-4 {a garbled line fails} -body {
    set folder [gains_case garbled]
    set handle [open [file join $folder gains.txt] a]
    puts $handle "stage 4 1 1e-6 21e-6 0.5 x 1.2"
    close $handle
    run_post gains.tcl $folder
} -match glob -result {fails *garbled*}

# driver ramp 0.45 V plus 0.8 V in 20 us with a bow of 2 mV
proc inl_case {name bow {slope 0.04e6} {bow4 1e-3}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file curve} [list inl_out.dat $bow inl4_out.dat $bow4] {
        set handle [open [file join $folder $file] w]
        for {set k 0} {$k <= 2500} {incr k} {
            set time [expr {$k * 10e-9}]
            set share [expr {max(0.0, ($time - 2e-6) / 20e-6)}]
            puts $handle "$time [expr {0.45 + $slope * max(0.0, $time - 2e-6) + $curve * $share * $share}]"
        }
        close $handle
    }
    return $folder
}

test inl-1 {a bowed ramp gives its fit residual} {
    set value [figure [run_post inl.tcl [inl_case bowed 2e-3]] inl_pct]
    expr {abs($value - 100.0 * 2e-3 / 6.0 / 0.8) < 0.003}
} 1

test inl-2 {a falling output fails} -body {
    run_post inl.tcl [inl_case falling 0.0 -0.04e6]
} -match glob -result {fails *does not rise*}

test inl-3 {a short swing fails} -body {
    run_post inl.tcl [inl_case short 0.0 0.02e6]
} -match glob -result {fails *short of*}

test inl-4 {the 4x ramp gives its own residual, in either order of size} {
    set small [run_post inl.tcl [inl_case small_4x 2e-3 0.04e6 1e-3]]
    set large [run_post inl.tcl [inl_case large_4x 1e-3 0.04e6 2e-3]]
    list [expr {abs([figure $small inl_4x_pct] - 100.0 * 1e-3 / 6.0 / 0.8) < 0.002}] \
        [expr {abs([figure $large inl_4x_pct] - 100.0 * 2e-3 / 6.0 / 0.8) < 0.002}] \
        [expr {abs([figure $large inl_pct] - 100.0 * 1e-3 / 6.0 / 0.8) < 0.002}]
} {1 1 1}

test inl-5 {a missing 4x ramp fails} -body {
    set folder [inl_case no_4x 2e-3]
    file delete [file join $folder inl4_out.dat]
    run_post inl.tcl $folder
} -match glob -result {fails *inl4_out.dat*}

# noise: white 1 uV/rtHz through a 5 kHz pole, a chain of 16 uV/fC
# (scaled by 2 pi f), an input node of 2 pF (noise gain 8 over 0.25 pF)
# a chain of two devices: the ctia pair, narrow and only in the sample, and
# the driver, wide and only in the clamp; the held gain is 0.4 V for 1.25 nA
# over 20 us
proc noise_spectra {folder name pair driver {garble {}}} {
    set handle [open [file join $folder $name] w]
    puts $handle " frequency frequency inoise_spectrum onoise.m.xctia.xota.xinput_p.m onoise.m.xctia.xota.xinput_p.m.id onoise.m.xdrv_ota.xm1.m onoise_spectrum"
    for {set k 0} {$k <= 180} {incr k} {
        set freq [expr {pow(10.0, $k / 20.0)}]
        set first [expr {[lindex $pair 0] / sqrt(1.0 + pow($freq / [lindex $pair 1], 2))}]
        set second [expr {[lindex $driver 0] / sqrt(1.0 + pow($freq / [lindex $driver 1], 2))}]
        puts $handle "$freq $freq 1e-20 $first $first $second [expr {hypot($first, $second)}]"
    }
    if {$garble ne ""} {
        puts $handle $garble
    }
    close $handle
}

# transfer from a reference pin: gain through one pole
proc noise_transfer {folder name gain pole {points 180}} {
    set handle [open [file join $folder $name] w]
    for {set k 0} {$k <= $points} {incr k} {
        set freq [expr {pow(10.0, $k / 20.0)}]
        puts $handle "$freq [expr {$gain / sqrt(1.0 + pow($freq / $pole, 2))}]"
    }
    close $handle
}

proc noise_case {name {levels "level ctia_out 0.45 0.40 1.40"} {window 22.5e-6} {sink 0.072}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach prefix {{} bare_} {
        noise_spectra $folder ${prefix}sample.dat {1e-6 1e3} {0.0 1e7}
        noise_spectra $folder ${prefix}clamp.dat {0.0 1e3} {5e-9 1e7}
    }
    noise_transfer $folder vref_sample.dat 30.0 1e3
    noise_transfer $folder vref_clamp.dat 0.0 1e3
    noise_transfer $folder vrefs_sample.dat 0.0 1e7
    noise_transfer $folder vrefs_clamp.dat 5.0 1e7
    set handle [open [file join $folder run.log] w]
    puts $handle $levels
    puts $handle "level sink_1_margin 0.081 0.05 1.80"
    puts $handle "level sink_2_margin $sink 0.05 1.80"
    puts $handle "level cascode_n2_margin 0.064 0.05 1.80"
    puts $handle "level cascode_p2_margin 0.757 0.05 1.80"
    puts $handle "ctia_cf 2.5e-13"
    puts $handle "parasitic 0.08 0.12"
    puts $handle "reset_total 1e-4"
    puts $handle "ctia_noise_gain 7.0"
    puts $handle "held 2.5e-06 $window 0.85 0.45 1.25e-9"
    close $handle
    return $folder
}

set pi [expr {acos(-1.0)}]

# the pair window-weighted below 100 kHz and counted once above; the driver
# above 100 kHz only
test noise-1 {known spectra, held gain and input node} {
    set output [run_post noise.tcl [noise_case known]]
    set electron 1.602176634e-19
    set gain [expr {0.4 * $electron / (1.25e-9 * 20e-6)}]
    set tail [expr {1e-12 * 1e3 * (atan(1e9 / 1e3) - atan(100.0))}]
    set pair [expr {2.0 * 1e-12 * $pi * 1e3 / 2.0 * (1.0 - exp(-2.0 * $pi * 1e3 * 20e-6)) - $tail}]
    set driver [expr {25e-18 * 1e7 * (atan(1e9 / 1e7) - atan(1e5 / 1e7))}]
    set read [expr {sqrt($pair + $driver) / $gain}]
    list [expr {abs([figure $output read_noise_e] / $read - 1.0) < 0.01}] \
        [expr {abs([figure $output read_noise_bare_e] / $read - 1.0) < 0.01}] \
        [expr {abs([figure $output ctia_pair_e] / (sqrt($pair) / $gain) - 1.0) < 0.01}] \
        [expr {abs([figure $output driver_e] / (sqrt($driver) / $gain) - 1.0) < 0.01}] \
        [figure $output ctia_sinks_e] \
        [expr {abs([figure $output reset_noise_e] / (1e-4 * 7.0 * 2.5e-13 / $electron) - 1.0) < 0.01}] \
        [figure $output sink_margin_mv] [figure $output cascode_margin_mv]
} {1 1 1 1 0.0 1 72.0 64.0}

test noise-8 {reference pins: the sample state window-weighted, the clamp above 100 kHz} {
    set output [run_post noise.tcl [noise_case references]]
    set electron 1.602176634e-19
    set gain [expr {0.4 * $electron / (1.25e-9 * 20e-6)}]
    set tail [expr {1e3 * (atan(1e9 / 1e3) - atan(100.0))}]
    set vref [expr {900.0 * (2.0 * $pi * 1e3 / 2.0 * (1.0 - exp(-2.0 * $pi * 1e3 * 20e-6)) - $tail)}]
    set vrefs [expr {25.0 * 1e7 * (atan(1e9 / 1e7) - atan(1e5 / 1e7))}]
    list [expr {abs([figure $output vref_e_per_nv] / (sqrt($vref) * 1e-9 / $gain) - 1.0) < 0.01}] \
        [expr {abs([figure $output vrefs_e_per_nv] / (sqrt($vrefs) * 1e-9 / $gain) - 1.0) < 0.01}]
} {1 1}

test noise-9 {a reference transfer on other frequencies fails} -body {
    set folder [noise_case reference_points]
    noise_transfer $folder vrefs_clamp.dat 5.0 1e7 170
    run_post noise.tcl $folder
} -match glob -result {fails *noise frequencies*}

test noise-10 {a missing reference transfer fails} -body {
    set folder [noise_case reference_missing]
    file delete [file join $folder vref_sample.dat]
    run_post noise.tcl $folder
} -match glob -result {fails *vref_sample.dat*}

test noise-2 {the two states swapped give another figure} {
    set folder [noise_case swapped]
    file rename [file join $folder sample.dat] [file join $folder other.dat]
    file rename [file join $folder clamp.dat] [file join $folder sample.dat]
    file rename [file join $folder other.dat] [file join $folder clamp.dat]
    set swapped [figure [run_post noise.tcl $folder] read_noise_e]
    set known [figure [run_post noise.tcl [noise_case unswapped]] read_noise_e]
    expr {abs($swapped / $known - 1.0) > 0.1}
} 1

test noise-3 {a railed output fails} -body {
    run_post noise.tcl [noise_case railed "level gain_out 0.01 0.30 1.30"]
} -match glob -result {fails *outside*}

test noise-4 {a missing clamp spectrum fails} -body {
    set folder [noise_case missing]
    file delete [file join $folder clamp.dat]
    run_post noise.tcl $folder
} -match glob -result {fails *no spectra*}

test noise-5 {a garbled spectrum fails} -body {
    set folder [noise_case garbled]
    noise_spectra $folder clamp.dat {0.0 1e3} {5e-9 1e7} "1e10 1e10 1e-20 0.0 0.0 nan 1e-9"
    run_post noise.tcl $folder
} -match glob -result {fails *not a density*}

test noise-6 {a window other than 20 us fails} -body {
    run_post noise.tcl [noise_case short "level ctia_out 0.45 0.40 1.40" 12.5e-6]
} -match glob -result {fails *window*}

test noise-7 {a missing held line fails} -body {
    set folder [noise_case unheld]
    set handle [open [file join $folder run.log] w]
    puts $handle "level ctia_out 0.45 0.40 1.40"
    close $handle
    run_post noise.tcl $folder
} -match glob -result {fails *no held line*}

test noise-8 {a sink near triode fails} -body {
    run_post noise.tcl [noise_case triode "level ctia_out 0.45 0.40 1.40" 22.5e-6 0.031]
} -match glob -result {fails *sink_2_margin*outside*}
test settle-5 {the slower adc kick in either order} {
    set one [figure [run_post settle.tcl [settle_case kick_up 20e-9 20e-9 0.8 40e-9 30e-9]] settle_ns]
    set two [figure [run_post settle.tcl [settle_case kick_down 20e-9 20e-9 0.8 30e-9 40e-9]] settle_ns]
    list [expr {abs($one - 40.0 * log(600.0)) < 1.0}] [expr {abs($two - 40.0 * log(700.0)) < 1.0}]
} {1 1}

test settle-6 {a kick that barely moves the output fails} -body {
    run_post settle.tcl [settle_case nokick 20e-9 20e-9 0.8 10e-9 10e-9 0.2]
} -match glob -result {fails *kick moves the output only*}

test settle-7 {a log with no kicks fails} -body {
    set folder [settle_case nokicks 20e-9 20e-9]
    set handle [open [file join $folder run.log] w]
    puts $handle "edges 1.5e-6 3.5e-6 5.5e-6"
    close $handle
    run_post settle.tcl $folder
} -match glob -result {fails *no kicks*}

test gains-5 {the largest code error in the other order} {
    figure [run_post gains.tcl [gains_case swapped 16 3.98 0.992 1.005]] slope_err_pct
} 0.8000

test gains-6 {a missing dark frame fails} -body {
    set folder [gains_case nodark]
    set path [file join $folder gains.txt]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -line {^stage 2 0 .*$} $text {} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    run_post gains.tcl $folder
} -match glob -result {fails *no dark frame at gain 2*}

test gains-7 {a window other than 20 us fails} -body {
    set folder [gains_case window]
    set handle [open [file join $folder gains.txt] a]
    puts $handle "stage 4 1 1.0008e-06 2.00008e-05 0.47 0.671 0.444"
    close $handle
    run_post gains.tcl $folder
} -match glob -result {fails *not the 20 us window*}

test frame-9 {the worst lit frame in the other order} {
    set lit4 [run_post frame.tcl [variant frame_ok lit4 {^held (\S+ \S+ \S+ \S+ \S+) \S+} {held \1 1.21}]]
    set lit3 [run_post frame.tcl [variant frame_ok lit3 {^held (.*) \S+$} {held \1 0.9625}]]
    list [figure $lit4 gain_err_pct] [figure $lit3 track_err_pct]
} {-7.5000 10.0000}

test frame-10 {a missing windows line fails} -body {
    run_post frame.tcl [variant frame_ok nowindows {^windows .*} {}]
} -match glob -result {fails *no windows line*}

test settle-8 {a garbled kicks line fails} -body {
    set folder [settle_case garbledkicks 20e-9 20e-9]
    set handle [open [file join $folder run.log] w]
    puts $handle "edges 1.5e-6 3.5e-6 5.5e-6"
    puts $handle "kicks 6e-6 x 8e-6 9e-6"
    close $handle
    run_post settle.tcl $folder
} -match glob -result {fails *garbled kicks*}

# bank codes with a known error: code 3 reads 0.6 % high, code 12 0.9 % low
proc bank_case {name {codes 16} {low 0.991}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder bank.txt] w]
    puts $handle "unit_current 25e-9"
    for {set code 0} {$code < $codes} {incr code} {
        set current [expr {25e-9 * ($code + 1)}]
        set ramp [expr {$current * 2.5e-6 / (($code + 1) * 0.26e-12)}]
        set scale [expr {$code == 3 ? 1.006 : ($code == 12 ? $low : 1.0)}]
        puts $handle "code $code $current 0.5 [expr {0.5 + $ramp * $scale}] 0.1 [expr {0.1 + 25e-9 * 2.5e-6 / 0.26e-12}]"
    }
    close $handle
    return $folder
}

test bank-1 {largest code error, low code the worst} {
    figure [run_post bank.tcl [bank_case known]] slope_err_pct
} 0.9000

test bank-2 {largest code error, high code the worst} {
    figure [run_post bank.tcl [bank_case high 16 0.997]] slope_err_pct
} 0.6000

test bank-3 {a missing code fails} -body {
    run_post bank.tcl [bank_case short 15]
} -match glob -result {fails *15 codes*}

test bank-4 {a garbled line fails} -body {
    set folder [bank_case garbled]
    set handle [open [file join $folder bank.txt] a]
    puts $handle "code 4 1e-7 0.5 x 0.1 0.3"
    close $handle
    run_post bank.tcl $folder
} -match glob -result {fails *garbled*}

test bank-5 {no code file fails} -body {
    set folder [bank_case empty]
    file delete [file join $folder bank.txt]
    run_post bank.tcl $folder
} -match glob -result {fails *no code file*}


removeDirectory posts_scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
