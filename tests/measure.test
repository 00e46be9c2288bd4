package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set pi [expr {acos(-1.0)}]
set scratch [makeDirectory measure_scratch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# loop gain a0 / ((1 + jf/p1)(1 + jf/p2)(1 + jf/p3)), 50 points a decade
proc poles {a0 p1 p2 {p3 {}}} {
    set rows {}
    for {set k 0} {$k <= 450} {incr k} {
        set freq [expr {10.0 * pow(10.0, $k / 50.0)}]
        set re $a0
        set im 0.0
        foreach pole [list $p1 $p2 $p3] {
            if {$pole eq ""} continue
            set x [expr {$freq / $pole}]
            set norm [expr {1.0 + $x * $x}]
            set next_re [expr {($re + $im * $x) / $norm}]
            set next_im [expr {($im - $re * $x) / $norm}]
            set re $next_re
            set im $next_im
        }
        lappend rows [list $freq $re $im]
    }
    return $rows
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# integrator times a pole at its unity frequency: x^2 (1 + x^2) = 1
test phase_margin-1 {integrator and a pole at the crossover} {
    set margin [measure::phase_margin [poles 1e6 1.0 1e6]]
    set x [expr {sqrt((sqrt(5.0) - 1.0) / 2.0)}]
    near $margin [expr {90.0 - atan($x) * 180.0 / $pi}] 0.5
} 1

test phase_margin-2 {single pole gives 90 deg} {
    near [measure::phase_margin [poles 1000.0 1e3 1e12]] 90.0 0.5
} 1

test phase_margin-3 {three poles unwrap past -180 deg} {
    set x [expr {sqrt(pow(1000.0, 2.0 / 3.0) - 1.0)}]
    near [measure::phase_margin [poles 1000.0 1e3 1e3 1e3]] [expr {180.0 - 3.0 * atan($x) * 180.0 / $pi}] 1.0
} 1

test phase_margin-4 {positive feedback is refused} -body {
    set rows {}
    foreach row [poles 1e6 1.0 1e6] {
        lassign $row freq re im
        lappend rows [list $freq [expr {-$re}] [expr {-$im}]]
    }
    measure::phase_margin $rows
} -returnCodes error -match glob -result {*not positive*}

test phase_margin-5 {no unity crossing is refused} -body {
    measure::phase_margin [lrange [poles 1e6 1.0 1e6] 0 100]
} -returnCodes error -match glob -result {*never falls*}

test phase_margin-6 {gain below one at the start is refused} -body {
    measure::phase_margin [poles 0.5 1.0 1e6]
} -returnCodes error -match glob -result {*not above one*}

test read_table-1 {wrdata columns are read} {
    set path [write_file ac.dat " 1.000000e+01  2.0e+00  -1.0e-01\n 1.000000e+02  1.5e+00  -3.0e-01\n"]
    measure::read_table $path 3
} {{10.0 2.0 -0.1} {100.0 1.5 -0.3}}

test read_table-2 {a missing file fails} -body {
    measure::read_table [file join $scratch absent.dat] 3
} -returnCodes error -match glob -result {no table*}

test read_table-3 {a garbled line fails} -body {
    measure::read_table [write_file bad.dat "1e1 2 -0.1\n1e2 abc 0.3\n"] 3
} -returnCodes error -match glob -result {*not a number}

test read_table-4 {a short line fails} -body {
    measure::read_table [write_file short.dat "1e1 2 -0.1\n1e2 0.3\n"] 3
} -returnCodes error -match glob -result {*2 columns*}

test read_table-5 {nan fails} -body {
    measure::read_table [write_file nan.dat "1e1 nan -0.1\n"] 3
} -returnCodes error -match glob -result {*not a number}

test read_table-6 {an empty file fails} -body {
    measure::read_table [write_file empty.dat "\n"] 3
} -returnCodes error -match glob -result {*no rows}

# white noise through one pole fc, sampled T after a clamp:
# 2 S0^2 (pi fc / 2) (1 - exp(-2 pi fc T))
proc lorentzian {density corner} {
    set rows {}
    for {set k 0} {$k <= 160} {incr k} {
        set freq [expr {10.0 * pow(10.0, $k / 20.0)}]
        lappend rows [list $freq [expr {$density / sqrt(1.0 + pow($freq / $corner, 2))}]]
    }
    return $rows
}

proc clamped {density corner window} {
    expr {sqrt(2.0 * $density * $density * $::pi * $corner / 2.0 * (1.0 - exp(-2.0 * $::pi * $corner * $window)))}
}

test window_noise-1 {wide band, the window adds a factor 2} {
    set value [measure::window_noise [lorentzian 1e-6 1e5] 20e-6]
    near $value [clamped 1e-6 1e5 20e-6] [expr {0.01 * $value}]
} 1

test window_noise-2 {band inside the window, the clamp removes the low end} {
    set value [measure::window_noise [lorentzian 1e-6 5e3] 20e-6]
    near $value [clamped 1e-6 5e3 20e-6] [expr {0.01 * $value}]
} 1

test window_noise-3 {a window twice as long is told apart} {
    set value [measure::window_noise [lorentzian 1e-6 5e3] 40e-6]
    list [near $value [clamped 1e-6 5e3 40e-6] [expr {0.01 * $value}]] \
        [near $value [clamped 1e-6 5e3 20e-6] [expr {0.05 * $value}]]
} {1 0}

test window_noise-4 {falling frequencies fail} -body {
    measure::window_noise {{1e3 1e-6} {1e2 1e-6}} 20e-6
} -returnCodes error -match glob -result {*do not rise*}

test window_noise-5 {a negative density fails} -body {
    measure::window_noise {{1e2 1e-6} {1e3 -1e-6}} 20e-6
} -returnCodes error -match glob -result {*not physical*}

test window_noise-6 {one point fails} -body {
    measure::window_noise {{1e2 1e-6}} 20e-6
} -returnCodes error -match glob -result {*two points*}

# first-order settling: tau ln(step / tol)
proc exponential {t0 start final tau} {
    set rows {}
    for {set k 0} {$k <= 6000} {incr k} {
        set time [expr {$k * 0.1e-9}]
        if {$time < $t0} {
            set value $start
        } else {
            set value [expr {$final + ($start - $final) * exp(-($time - $t0) / $tau)}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

test settle_time-1 {rising edge} {
    set value [measure::settle_time [exponential 50e-9 0.45 1.25 25e-9] 50e-9 1.25 1e-3]
    near $value [expr {25e-9 * log(800.0)}] 0.2e-9
} 1

test settle_time-2 {falling edge} {
    set value [measure::settle_time [exponential 50e-9 1.25 0.45 25e-9] 50e-9 0.45 1e-3]
    near $value [expr {25e-9 * log(800.0)}] 0.2e-9
} 1

test settle_time-3 {the step time counts} {
    set value [measure::settle_time [exponential 100e-9 0.45 1.25 25e-9] 50e-9 1.25 1e-3]
    near $value [expr {50e-9 + 25e-9 * log(800.0)}] 0.2e-9
} 1

test settle_time-4 {unsettled at the end fails} -body {
    measure::settle_time [exponential 50e-9 0.45 1.25 250e-9] 50e-9 1.25 1e-3
} -returnCodes error -match glob -result {*not settled*}

test settle_time-5 {a wrong final value fails} -body {
    measure::settle_time [exponential 50e-9 0.45 1.25 25e-9] 50e-9 1.30 1e-3
} -returnCodes error -match glob -result {*not settled*}

test settle_time-6 {a garbled row fails} -body {
    measure::settle_time {{0 0.45} {1e-9}} 0 0.45 1e-3
} -returnCodes error -match glob -result {*not {t v}}

# quadratic bow e x^2 over x in 0..1: the fit leaves e/6 at the ends
proc bowed {slope bow start} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 1000} {incr k} {
        set x [expr {$k / 1000.0}]
        lappend xs $x
        lappend ys [expr {$start + $slope * $x + $bow * $x * $x}]
    }
    list $xs $ys
}

test inl_pct-1 {rising ramp with a bow} {
    lassign [bowed 0.8 0.004 0.45] xs ys
    near [measure::inl_pct $xs $ys 0.81] [expr {100.0 * 0.004 / 6.0 / 0.81}] 0.002
} 1

test inl_pct-2 {falling ramp with a bow} {
    lassign [bowed -0.8 -0.004 1.25] xs ys
    near [measure::inl_pct $xs $ys 0.81] [expr {100.0 * 0.004 / 6.0 / 0.81}] 0.002
} 1

test inl_pct-3 {a straight ramp has none} {
    lassign [bowed 0.9 0.0 0.45] xs ys
    near [measure::inl_pct $xs $ys 0.8] 0.0 1e-9
} 1

test inl_pct-4 {only the first span is fitted} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 1000} {incr k} {
        set x [expr {$k / 1000.0}]
        lappend xs $x
        lappend ys [expr {$x < 0.8 ? $x : 0.8 + 0.2 * ($x - 0.8)}]
    }
    near [measure::inl_pct $xs $ys 0.8] 0.0 1e-9
} 1

test inl_pct-5 {a swing short of the span fails} -body {
    lassign [bowed 0.5 0.0 0.45] xs ys
    measure::inl_pct $xs $ys 0.8
} -returnCodes error -match glob -result {*short of*}

test inl_pct-6 {unequal lists fail} -body {
    measure::inl_pct {0 1 2} {0 1} 0.8
} -returnCodes error -match glob -result {*as many*}

test check_levels-1 {levels in range pass} {
    set path [write_file good.log "noise\nlevel ctia_out 0.452 0.40 1.40\nlevel gain_out 1.249 0.30 1.30\n"]
    measure::check_levels $path
} {ctia_out 0.452 gain_out 1.249}

test check_levels-2 {a level out of range fails} -body {
    measure::check_levels [write_file high.log "level ctia_out 1.79 0.40 1.40\n"]
} -returnCodes error -match glob -result {level ctia_out at 1.79*}

test check_levels-3 {a garbled level fails} -body {
    measure::check_levels [write_file garbled.log "level ctia_out 0.4.5 0.40 1.40\n"]
} -returnCodes error -match glob -result {garbled*}

test check_levels-4 {no levels fail} -body {
    measure::check_levels [write_file none.log "nothing here\n"]
} -returnCodes error -match glob -result {no level*}

test check_levels-5 {a missing log fails} -body {
    measure::check_levels [file join $scratch absent.log]
} -returnCodes error -match glob -result {no log*}

# integrator 1 / (j 2 pi f C) with C = 2 pF: |H| 2 pi f = 5e11
proc integrator {capacitance {tilt 0.0}} {
    set rows {}
    foreach freq {1e3 3e3 1e4 3e4 1e5} {
        set magnitude [expr {(1.0 + $tilt * log10($freq / 1e3)) / (2.0 * $::pi * $freq * $capacitance)}]
        lappend rows [list $freq 0.0 [expr {-$magnitude}]]
    }
    return $rows
}

test in_band-1 {an integrator gives its inverse capacitance} {
    near [measure::in_band [integrator 2e-12] 1e4 1] 5e11 1e7
} 1

test in_band-2 {unscaled gain is the magnitude nearest the band} {
    near [measure::in_band {{1e3 0.5 0} {1e4 0.502 0} {1e5 0.501 0}} 1.2e4 0] 0.502 1e-9
} 1

test in_band-3 {a gain 2 % off flat fails} -body {
    measure::in_band [integrator 2e-12 0.01] 1e4 1
} -returnCodes error -match glob -result {*not flat*}

test echoed-1 {an echoed value is read} {
    measure::echoed [write_file echo.log "noise\nreset_total 3.2e-5\n"] reset_total
} 3.2e-5

test echoed-2 {a missing value fails} -body {
    measure::echoed [write_file noecho.log "noise\n"] reset_total
} -returnCodes error -match glob -result {no positive reset_total*}

test echoed-3 {a garbled value fails} -body {
    measure::echoed [write_file badecho.log "reset_total 3.2e-5x\n"] reset_total
} -returnCodes error -match glob -result {no positive reset_total*}

test least-1 {smallest in either order} {
    list [measure::least {61.5 48.2}] [measure::least {48.2 61.5}]
} {48.2 48.2}

test largest-1 {largest in either order} {
    list [measure::largest {0.3 -1.2}] [measure::largest {-1.2 0.3}]
} {0.3 0.3}

test worst_abs-1 {farthest from zero in either order, sign kept} {
    list [measure::worst_abs {0.4 -1.3}] [measure::worst_abs {-1.3 0.4}] [measure::worst_abs {1.3 -0.4}]
} {-1.3 -1.3 1.3}

test worst_abs-2 {a word fails} -body {
    measure::worst_abs {0.4 nan}
} -returnCodes error -match glob -result {*not a number}

test least-2 {nothing to compare fails} -body {
    measure::least {}
} -returnCodes error -match glob -result {no values*}

test least-3 {a word fails} -body {
    measure::least {61.5 none}
} -returnCodes error -match glob -result {*not a number}

# white noise through one pole, lists of frequencies and densities
proc pole_spectrum {density corner} {
    set freqs {}
    set densities {}
    foreach row [lorentzian $density $corner] {
        lappend freqs [lindex $row 0]
        lappend densities [lindex $row 1]
    }
    return [list $freqs $densities]
}

# power of a one-pole spectrum between two frequencies
proc pole_power {density corner low high} {
    expr {$density * $density * $corner * (atan($high / $corner) - atan($low / $corner))}
}

test two_state-1 {equal states give the window weight} {
    set result {}
    foreach corner {5e3 1e5} {
        lassign [pole_spectrum 1e-6 $corner] freqs densities
        set value [expr {sqrt([measure::two_state_variance $freqs $densities $densities 20e-6 100e3])}]
        lappend result [near $value [clamped 1e-6 $corner 20e-6] [expr {0.01 * $value}]]
    }
    set result
} {1 1}

# a narrow sample and a wide clamp: the sample is window-weighted below
# 100 kHz and counted once above it, where the clamp adds; swapped, the
# figure falls by a quarter
test two_state-2 {unequal states, and swapped} {
    lassign [pole_spectrum 1e-6 1e3] freqs narrow
    lassign [pole_spectrum 5e-9 1e7] freqs wide
    set tail [pole_power 1e-6 1e3 100e3 1e9]
    set expected [expr {sqrt(pow([clamped 1e-6 1e3 20e-6], 2) - $tail + [pole_power 5e-9 1e7 100e3 1e9])}]
    set value [expr {sqrt([measure::two_state_variance $freqs $narrow $wide 20e-6 100e3])}]
    set swapped [expr {sqrt([measure::two_state_variance $freqs $wide $narrow 20e-6 100e3])}]
    list [near $value $expected [expr {0.01 * $expected}]] [near $swapped $expected [expr {0.1 * $expected}]]
} {1 0}

test two_state-3 {spectra of different lengths fail} -body {
    measure::two_state_variance {1e2 1e3 1e4} {1e-6 1e-6 1e-6} {1e-6 1e-6} 20e-6 100e3
} -returnCodes error -match glob -result {*same two or more*}

test two_state-4 {falling frequencies fail} -body {
    measure::two_state_variance {1e3 1e2} {1e-6 1e-6} {1e-6 1e-6} 20e-6 100e3
} -returnCodes error -match glob -result {*do not rise*}

# wrdata with wr_vecnames and wr_singlescale: a device total, its
# components, and the output total
proc spectra_file {name total {garble {}}} {
    set text " frequency frequency inoise_spectrum onoise.m.xa.msky onoise.m.xa.msky.id onoise.m.xa.msky.1overf onoise_r.xb.rpad onoise_r.xb.rpad_thermal onoise_spectrum\n"
    foreach freq {1e2 1e3 1e4} {
        append text "$freq $freq 1e-20 3e-9 2e-9 2.2e-9 4e-9 4e-9 $total\n"
    }
    if {$garble ne ""} {
        append text "$garble\n"
    }
    write_file $name $text
}

test read_spectra-1 {device totals are kept, components dropped} {
    set spectra [measure::read_spectra [spectra_file spectra.dat 5e-9]]
    list [dict get $spectra frequency] [lsort [dict keys [dict get $spectra devices]]] \
        [dict get $spectra devices onoise_r.xb.rpad] [dict get $spectra total]
} {{100.0 1000.0 10000.0} {onoise.m.xa.msky onoise_r.xb.rpad} {4e-9 4e-9 4e-9} {5e-9 5e-9 5e-9}}

test read_spectra-2 {devices that miss the total fail} -body {
    measure::read_spectra [spectra_file lost.dat 7e-9]
} -returnCodes error -match glob -result {*do not add up*}

test read_spectra-3 {a garbled density fails} -body {
    measure::read_spectra [spectra_file garbled.dat 5e-9 "1e5 1e5 1e-20 3e-9 2e-9 nan 4e-9 4e-9 5e-9"]
} -returnCodes error -match glob -result {*not a density}

test read_spectra-4 {a short row fails} -body {
    measure::read_spectra [spectra_file short.dat 5e-9 "1e5 1e5 1e-20 3e-9"]
} -returnCodes error -match glob -result {*4 columns*}

test read_spectra-5 {a table without names fails} -body {
    measure::read_spectra [write_file bare.dat "1e2 1e-9\n1e3 1e-9\n"]
} -returnCodes error -match glob -result {*no header*}

test read_spectra-6 {a missing file fails} -body {
    measure::read_spectra [file join $scratch absent.dat]
} -returnCodes error -match glob -result {no spectra*}

proc flat_spectra {devices} {
    set freqs {}
    for {set k 0} {$k <= 120} {incr k} {
        lappend freqs [expr {10.0 * pow(10.0, $k / 20.0)}]
    }
    set table [dict create]
    foreach {name density} $devices {
        dict set table $name [lrepeat [llength $freqs] $density]
    }
    dict create frequency $freqs total {} devices $table
}

test noise_blocks-1 {devices go to the first block that matches} {
    set sample [flat_spectra {onoise.m.xctia.xa.m 1e-8 onoise.m.xdrv.xb.m 2e-8}]
    set clamp [flat_spectra {onoise.m.xctia.xa.m 3e-8 onoise.m.xdrv.xb.m 0.0}]
    set freqs [dict get $sample frequency]
    set blocks [measure::noise_blocks $sample $clamp {ctia {*.xctia.*} rest {*}} 20e-6 100e3]
    set ctia [measure::two_state_variance $freqs [lrepeat 121 1e-8] [lrepeat 121 3e-8] 20e-6 100e3]
    set rest [measure::two_state_variance $freqs [lrepeat 121 2e-8] [lrepeat 121 0.0] 20e-6 100e3]
    list [dict keys $blocks] [near [dict get $blocks ctia] $ctia [expr {1e-6 * $ctia}]] \
        [near [dict get $blocks rest] $rest [expr {1e-6 * $rest}]] [expr {$ctia > $rest}]
} {{ctia rest} 1 1 1}

test noise_blocks-2 {a device in no block fails} -body {
    set sample [flat_spectra {onoise.m.xctia.xa.m 1e-8 onoise.m.xdrv.xb.m 2e-8}]
    measure::noise_blocks $sample $sample {ctia {*.xctia.*}} 20e-6 100e3
} -returnCodes error -match glob -result {*belongs to no block}

test noise_blocks-3 {different devices in the two states fail} -body {
    set sample [flat_spectra {onoise.m.xctia.xa.m 1e-8}]
    set clamp [flat_spectra {onoise.m.xctia.xc.m 1e-8}]
    measure::noise_blocks $sample $clamp {ctia {*.xctia.*}} 20e-6 100e3
} -returnCodes error -match glob -result {*different devices}

test code_error-1 {code 3 against four units, 0.5 % high} {
    format %.3f [measure::code_error 3 100e-9 0.5 [expr {0.5 + 0.4 * 1.005}] 25e-9 0.1 0.5]
} 0.500

test code_error-2 {a ramp one unit short reads a quarter high at code 3} {
    format %.2f [measure::code_error 3 100e-9 0.5 [expr {0.5 + 0.4 * 4 / 3.0}] 25e-9 0.1 0.5]
} 33.33

test code_error-3 {a falling ramp keeps its sign} {
    format %.1f [measure::code_error 0 25e-9 0.5 0.1 25e-9 0.1 0.5]
} -200.0

test code_error-4 {a flat unit ramp fails} -body {
    measure::code_error 0 25e-9 0.5 0.9 25e-9 0.1 0.1
} -returnCodes error -match glob -result {*flat*}

test code_error-5 {a word fails} -body {
    measure::code_error 0 25e-9 0.5 nan 25e-9 0.1 0.5
} -returnCodes error -match glob -result {*not a number}

test line_fit-1 {a line with a known slope and offset} {
    lassign [measure::line_fit {0 1 2 3} {1.0 3.0 5.0 7.0}] slope offset
    list [format %.6f $slope] [format %.6f $offset]
} {2.000000 1.000000}

test line_fit-2 {a falling line keeps its sign} {
    format %.6f [lindex [measure::line_fit {0 1 2} {0.0 -0.5 -1.0}] 0]
} -0.500000

test line_fit-3 {no spread in x fails} -body {
    measure::line_fit {1 1 1} {0 1 2}
} -returnCodes error -match glob -result {*no spread*}

test line_fit-4 {a word fails} -body {
    measure::line_fit {0 1 2} {0 nan 2}
} -returnCodes error -match glob -result {*not a number}

test line_fit-5 {unequal lists fail} -body {
    measure::line_fit {0 1 2} {0 1}
} -returnCodes error -match glob -result {*as many x as y}

# a bow of +-d about its own line: y = x^2 on 0, 1, 2 has the line x - 1/3
# and deviations 1/3, -2/3, 1/3
test line_inl_pct-1 {a known bow} {
    format %.4f [measure::line_inl_pct {0 1 2} {0 1 4} 4.0]
} 16.6667

test line_inl_pct-2 {a straight line has none} {
    format %.4f [measure::line_inl_pct {0 1 2 3} {0.1 0.3 0.5 0.7} 0.8]
} 0.0000

test line_inl_pct-3 {the span scales it} {
    format %.4f [measure::line_inl_pct {0 1 2} {0 1 4} 8.0]
} 8.3333

test line_inl_pct-4 {two points fail} -body {
    measure::line_inl_pct {0 1} {0 1} 1.0
} -returnCodes error -match glob -result {*three points*}

test line_inl_pct-5 {a span of zero fails} -body {
    measure::line_inl_pct {0 1 2} {0 1 4} 0
} -returnCodes error -match glob -result {*span must be positive}

test excess_pct-1 {a figure a sixth above its reference} {
    format %.2f [measure::excess_pct 492.3 422.5]
} 16.52

test excess_pct-2 {the order matters} {
    list [format %.1f [measure::excess_pct 450 400]] [format %.1f [measure::excess_pct 400 450]]
} {12.5 -11.1}

test excess_pct-3 {a missing figure fails} -body {
    measure::excess_pct {} 422.5
} -returnCodes error -match glob -result {*not a number}

test excess_pct-4 {a zero reference fails} -body {
    measure::excess_pct 492.3 0
} -returnCodes error -match glob -result {*must be positive}

# held gains of 1.003, 2 x 0.999 and 4 x 0.995 over a dark change of 1 mV
proc stage_frames {errors} {
    set frames [dict create]
    foreach gain {1 2 4} error $errors {
        dict set frames $gain,0 {0.001 1.25}
        dict set frames $gain,1 [list [expr {0.001 + 0.8 / $gain}] [expr {1.25 - 0.8 * $error}]]
    }
    return $frames
}

test stage_errors-1 {held stage errors, dark subtracted, in both orders} {
    lmap errors {{1.003 0.999 0.995} {0.995 0.999 1.003}} {
        lmap row [measure::stage_errors [stage_frames $errors] {1 2 4}] { format %.3f [lindex $row 4] }
    }
} {{0.300 -0.100 -0.500} {-0.500 -0.100 0.300}}

test stage_errors-2 {a gain twice too high reads 100 % and a stage that does not invert -200 %} {
    lmap row [measure::stage_errors [stage_frames {1.0 2.0 -1.0}] {1 2 4}] { format %.1f [lindex $row 4] }
} {0.0 100.0 -200.0}

test stage_errors-3 {a missing dark frame fails} -body {
    measure::stage_errors [dict remove [stage_frames {1 1 1}] 4,0] {1 2 4}
} -returnCodes error -match glob -result {no dark frame at gain 4}

test stage_errors-4 {an input that falls fails} -body {
    set frames [stage_frames {1 1 1}]
    dict set frames 2,1 {-0.1 1.65}
    measure::stage_errors $frames {1 2 4}
} -returnCodes error -match glob -result {ctia change at gain 2 is not positive}

test stage_line-1 {a line off the window fails} -body {
    measure::stage_line {4 1 1.0008e-06 2.00008e-05 0.47 0.671 0.444} 20e-6
} -returnCodes error -match glob -result {*not the 20 us window}

test stage_line-2 {a garbled value fails} -body {
    measure::stage_line {4 1 1e-6 21e-6 0.5 x 1.2} 20e-6
} -returnCodes error -match glob -result {'x' is not a number}

removeDirectory measure_scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
