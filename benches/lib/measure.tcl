namespace eval measure {
    namespace export read_table phase_margin window_noise settle_time inl_pct check_levels least largest worst_abs in_band echoed number stage_errors stage_line
    variable pi [expr {acos(-1.0)}]
}

proc measure::contents {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# rows of NCOLS numbers from an ngspice wrdata file
proc measure::read_table {path ncols} {
    set text [measure::contents $path table]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            error "$path line $number: [llength $fields] columns, expected $ncols"
        }
        set row {}
        foreach field $fields {
            if {[catch {measure::number $field}]} {
                error "$path line $number: '$field' is not a number"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# phase margin of a loop gain T given as rows of {f re im}; T is
# positive at low frequency for negative feedback, so the margin is
# 180 deg plus the unwrapped phase where |T| first falls through one
proc measure::phase_margin {rows} {
    variable pi
    if {[llength $rows] < 2} {
        error "loop gain needs two points or more"
    }
    set previous {}
    set unwrap 0.0
    foreach row $rows {
        lassign $row freq re im
        set mag [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous eq ""} {
            if {$mag <= 1.0} {
                error "loop gain [format %.3g $mag] at the lowest frequency is not above one"
            }
            if {$re <= 0} {
                error "loop gain is not positive at the lowest frequency: positive feedback or a sign slip"
            }
        } else {
            lassign $previous freq0 mag0 phase0
            while {$phase + $unwrap - $phase0 > 180.0} { set unwrap [expr {$unwrap - 360.0}] }
            while {$phase + $unwrap - $phase0 < -180.0} { set unwrap [expr {$unwrap + 360.0}] }
            set phase [expr {$phase + $unwrap}]
            if {$mag <= 1.0} {
                # interpolate in log frequency and log magnitude
                set share [expr {log($mag0) / (log($mag0) - log($mag))}]
                set crossing [expr {$phase0 + $share * ($phase - $phase0)}]
                return [expr {180.0 + $crossing}]
            }
        }
        set previous [list $freq $mag $phase]
    }
    error "loop gain never falls to one up to [lindex $rows end 0] Hz"
}

# rms of an output noise spectrum {f v/rtHz} through the window
# 4 sin^2(pi f T) of a sample taken T after a clamp; above 20/T the
# weight is replaced by its mean of 2, where the spectrum is smooth
proc measure::window_noise {rows window} {
    variable pi
    if {$window <= 0} {
        error "window must be positive"
    }
    if {[llength $rows] < 2} {
        error "noise spectrum needs two points or more"
    }
    set corner [expr {20.0 / $window}]
    set total 0.0
    set previous {}
    foreach row $rows {
        lassign $row freq density
        if {$freq <= 0 || $density < 0} {
            error "noise spectrum point {$freq $density} is not physical"
        }
        if {$previous ne ""} {
            lassign $previous freq0 density0
            if {$freq <= $freq0} {
                error "noise spectrum frequencies do not rise at $freq Hz"
            }
            set total [expr {$total + [measure::weighted_segment $freq0 $density0 $freq $density $window $corner]}]
        }
        set previous $row
    }
    return [expr {sqrt($total)}]
}

# one spectrum segment, power interpolated in log-log, on a grid fine
# enough to follow the window's ripple
proc measure::weighted_segment {freq0 density0 freq1 density1 window corner} {
    variable pi
    set power0 [expr {$density0 * $density0}]
    set power1 [expr {$density1 * $density1}]
    set steps [expr {max(8, int(ceil(($freq1 - $freq0) * $window * 32)))}]
    if {$freq0 >= $corner} {
        set steps 8
    }
    set sum 0.0
    set width [expr {($freq1 - $freq0) / $steps}]
    for {set step 0} {$step < $steps} {incr step} {
        set freq [expr {$freq0 + ($step + 0.5) * $width}]
        if {$power0 > 0 && $power1 > 0} {
            set slope [expr {log($power1 / $power0) / log($freq1 / $freq0)}]
            set power [expr {$power0 * pow($freq / $freq0, $slope)}]
        } else {
            set power [expr {$power0 + ($power1 - $power0) * ($freq - $freq0) / ($freq1 - $freq0)}]
        }
        if {$freq >= $corner} {
            set weight 2.0
        } else {
            set weight [expr {4.0 * pow(sin($pi * $freq * $window), 2)}]
        }
        set sum [expr {$sum + $power * $weight * $width}]
    }
    return $sum
}

# time after t0 at which {t v} last lies outside final +- tol, with the
# entry into the band interpolated
proc measure::settle_time {rows t0 final tol} {
    if {$tol <= 0} {
        error "tolerance must be positive"
    }
    set after {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "waveform row '$row' is not {t v}"
        }
        if {[lindex $row 0] >= $t0} {
            lappend after $row
        }
    }
    if {[llength $after] < 2} {
        error "waveform has fewer than two points after the step at $t0"
    }
    set outside -1
    set index 0
    foreach row $after {
        if {abs([lindex $row 1] - $final) > $tol} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside == [llength $after] - 1} {
        error "waveform has not settled by its end at [lindex $after end 0]"
    }
    lassign [lindex $after $outside] time0 value0
    lassign [lindex $after $outside+1] time1 value1
    set edge [expr {$value0 > $final ? $final + $tol : $final - $tol}]
    set time [expr {$time0 + ($time1 - $time0) * ($edge - $value0) / ($value1 - $value0)}]
    return [expr {$time - $t0}]
}

# largest deviation from the least-squares line of y on x, over the
# points whose y lies within span of the first y, in percent of span
proc measure::inl_pct {xs ys span} {
    if {[llength $xs] != [llength $ys]} {
        error "inl needs as many x as y"
    }
    if {$span <= 0} {
        error "inl span must be positive"
    }
    set start [lindex $ys 0]
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set used {}
    set reach 0.0
    foreach x $xs y $ys {
        set swing [expr {abs($y - $start)}]
        if {$swing > $span} break
        set reach [expr {max($reach, $swing)}]
        lappend used $x $y
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 3} {
        error "inl fit needs three points or more"
    }
    if {$reach < 0.99 * $span} {
        error "swing reaches [format %.4f $reach] V, short of the [format %.4f $span] V span"
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "inl fit has no spread in x"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set worst 0.0
    foreach {x y} $used {
        set worst [expr {max($worst, abs($y - $offset - $slope * $x))}]
    }
    return [expr {100.0 * $worst / $span}]
}

# 'level NAME VALUE MIN MAX' lines of an ngspice log; any level out of
# its range, a garbled one, or none at all is an error
proc measure::check_levels {path} {
    set text [measure::contents $path log]
    set count 0
    set report {}
    foreach line [split $text \n] {
        if {![regexp {^\s*level\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "garbled level line: $line"
        }
        lassign $fields word name value low high
        foreach number [list $value $low $high] {
            if {![string is double -strict $number]} {
                error "garbled level line: $line"
            }
        }
        if {$value < $low || $value > $high} {
            error "level $name at $value V lies outside $low to $high V"
        }
        incr count
        lappend report $name $value
    }
    if {$count == 0} {
        error "no level lines in $path"
    }
    return $report
}

proc measure::number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "'$value' is not a number"
    }
}

proc measure::least {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set result [lindex $values 0]
    foreach value $values {
        measure::number $value
        if {$value < $result} { set result $value }
    }
    return $result
}

proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set result [lindex $values 0]
    foreach value $values {
        measure::number $value
        if {$value > $result} { set result $value }
    }
    return $result
}

# the value farthest from zero, sign kept
proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set result 0.0
    foreach value $values {
        measure::number $value
        if {abs($value) >= abs($result)} { set result $value }
    }
    return $result
}

# magnitude of a {f re im} table nearest the frequency band, times 2 pi f
# when scaled (an integrator's gain), after checking that it is flat to
# 1 % over the whole table
proc measure::in_band {rows band scaled} {
    variable pi
    if {[llength $rows] == 0} {
        error "no rows in band"
    }
    set values {}
    set nearest {}
    foreach row $rows {
        lassign $row freq re im
        if {$freq <= 0} {
            error "frequency $freq is not positive"
        }
        set value [expr {hypot($re, $im) * ($scaled ? 2.0 * $pi * $freq : 1.0)}]
        lappend values $value
        if {$nearest eq "" || abs(log($freq / $band)) < abs(log([lindex $nearest 0] / $band))} {
            set nearest [list $freq $value]
        }
    }
    set low [measure::least $values]
    set high [measure::largest $values]
    if {$low <= 0 || $high / $low > 1.01} {
        error "gain is not flat in band: [format %.4g $low] to [format %.4g $high]"
    }
    return [lindex $nearest 1]
}

# value of a 'NAME VALUE' line that a deck echoes into its log
proc measure::echoed {path name} {
    set text [measure::contents $path log]
    if {![regexp -line "^$name\\s+(\\S+)\\s*\$" $text -> value] || [catch {measure::number $value}] || $value <= 0} {
        error "no positive $name in $path"
    }
    return $value
}

# noise spectra that ngspice's wrdata writes with wr_vecnames and
# wr_singlescale: a dict of frequency, total (onoise_spectrum) and devices,
# one density list for each device's own total. A component (.id, _thermal)
# is dropped where its device's total is present, and the devices' powers
# must add up to the total's
proc measure::read_spectra {path} {
    set text [measure::contents $path spectra]
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "frequency"} {
        error "$path has no header of vector names"
    }
    set columns {}
    foreach name $names {
        lappend columns {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] columns, expected [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {[catch {measure::number $field}] || $field < 0} {
                error "$path line $number: '$field' is not a density"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }
    set freqs [lindex $columns 0]
    if {[llength $freqs] < 2} {
        error "$path holds fewer than two frequencies"
    }
    set previous 0.0
    foreach freq $freqs {
        if {$freq <= $previous} {
            error "$path: frequencies do not rise at $freq Hz"
        }
        set previous $freq
    }
    set vectors [dict create]
    foreach name [lrange $names 1 end] column [lrange $columns 1 end] {
        dict set vectors $name $column
    }
    if {![dict exists $vectors onoise_spectrum]} {
        error "$path has no onoise_spectrum"
    }
    set devices [dict create]
    foreach name [dict keys $vectors] {
        if {![string match onoise?*.* $name]} continue
        set dot [string range $name 0 [string last . $name]-1]
        set underscore [string range $name 0 [string last _ $name]-1]
        if {![dict exists $vectors $dot] && ![dict exists $vectors $underscore]} {
            dict set devices $name [dict get $vectors $name]
        }
    }
    set total [dict get $vectors onoise_spectrum]
    if {[dict size $devices] > 0} {
        set index 0
        foreach density $total {
            set power 0.0
            foreach column [dict values $devices] {
                set power [expr {$power + pow([lindex $column $index], 2)}]
            }
            if {abs($power - $density * $density) > 0.02 * $density * $density} {
                error "$path: device spectra do not add up to the total at [lindex $freqs $index] Hz"
            }
            incr index
        }
    }
    return [dict create frequency $freqs total $total devices $devices]
}

# variance held after a clamp and a sample taken window seconds apart,
# from the output spectra of the sample and the clamp, each in its own
# state, on one frequency grid. Below band the two events are correlated
# and the sample's spectrum takes the window weight 4 sin^2(pi f T);
# above it their variances add
proc measure::two_state_variance {freqs sample clamp window band} {
    if {$window <= 0 || $band <= 0} {
        error "window and band must be positive"
    }
    if {[llength $freqs] < 2 || [llength $sample] != [llength $freqs] || [llength $clamp] != [llength $freqs]} {
        error "sample and clamp spectra need the same two or more frequencies"
    }
    set total 0.0
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set freq0 [lindex $freqs $index-1]
        set freq1 [lindex $freqs $index]
        if {$freq0 <= 0 || $freq1 <= $freq0} {
            error "noise spectrum frequencies do not rise at $freq1 Hz"
        }
        set sample0 [expr {pow([lindex $sample $index-1], 2)}]
        set sample1 [expr {pow([lindex $sample $index], 2)}]
        set clamp0 [expr {pow([lindex $clamp $index-1], 2)}]
        set clamp1 [expr {pow([lindex $clamp $index], 2)}]
        if {$freq0 >= $band} {
            set total [expr {$total + [measure::power_segment $freq0 $sample0 $freq1 $sample1] + [measure::power_segment $freq0 $clamp0 $freq1 $clamp1]}]
            continue
        }
        set steps [expr {max(8, int(ceil(($freq1 - $freq0) * $window * 32)))}]
        set width [expr {($freq1 - $freq0) / $steps}]
        for {set step 0} {$step < $steps} {incr step} {
            set freq [expr {$freq0 + ($step + 0.5) * $width}]
            set power [measure::power_at $freq0 $sample0 $freq1 $sample1 $freq]
            if {$freq < $band} {
                set power [expr {$power * 4.0 * pow(sin($measure::pi * $freq * $window), 2)}]
            } else {
                set power [expr {$power + [measure::power_at $freq0 $clamp0 $freq1 $clamp1 $freq]}]
            }
            set total [expr {$total + $power * $width}]
        }
    }
    return $total
}

# power at freq, interpolated in log-log between two points
proc measure::power_at {freq0 power0 freq1 power1 freq} {
    if {$power0 > 0 && $power1 > 0} {
        return [expr {$power0 * pow($freq / $freq0, log($power1 / $power0) / log($freq1 / $freq0))}]
    }
    return [expr {$power0 + ($power1 - $power0) * ($freq - $freq0) / ($freq1 - $freq0)}]
}

# integral of the log-log interpolated power over one segment
proc measure::power_segment {freq0 power0 freq1 power1} {
    if {$power0 <= 0 || $power1 <= 0} {
        return [expr {0.5 * ($power0 + $power1) * ($freq1 - $freq0)}]
    }
    set slope [expr {log($power1 / $power0) / log($freq1 / $freq0)}]
    if {abs($slope + 1.0) < 1e-9} {
        return [expr {$power0 * $freq0 * log($freq1 / $freq0)}]
    }
    return [expr {$power0 * $freq0 / ($slope + 1.0) * (pow($freq1 / $freq0, $slope + 1.0) - 1.0)}]
}

# two-state variance of each block, from the device spectra of both
# states; classes is a list of {block pattern ...}, the first match wins,
# and a device that matches none fails
proc measure::noise_blocks {sample clamp classes window band} {
    set freqs [dict get $sample frequency]
    if {$freqs ne [dict get $clamp frequency]} {
        error "sample and clamp spectra have different frequencies"
    }
    set devices [dict get $sample devices]
    set others [dict get $clamp devices]
    if {[lsort [dict keys $devices]] ne [lsort [dict keys $others]]} {
        error "sample and clamp spectra hold different devices"
    }
    if {[dict size $devices] == 0} {
        error "no device spectra"
    }
    set blocks [dict create]
    foreach {block patterns} $classes {
        dict set blocks $block 0.0
    }
    foreach name [dict keys $devices] {
        set found {}
        foreach {block patterns} $classes {
            foreach pattern $patterns {
                if {[string match $pattern $name]} {
                    set found $block
                    break
                }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} {
            error "device $name belongs to no block"
        }
        set variance [measure::two_state_variance $freqs [dict get $devices $name] [dict get $others $name] $window $band]
        dict set blocks $found [expr {[dict get $blocks $found] + $variance}]
    }
    return $blocks
}

# error in % of a capacitor code's ramp against N units, from the ramp of one
# unit under its own current over the same interval
proc measure::code_error {code current start end unit_current unit_start unit_end} {
    foreach value [list $code $current $start $end $unit_current $unit_start $unit_end] {
        measure::number $value
    }
    if {$current <= 0 || $unit_current <= 0} {
        error "currents must be positive"
    }
    if {$end == $start || $unit_end == $unit_start} {
        error "a ramp is flat"
    }
    set units [expr {$code + 1}]
    set ideal [expr {($unit_end - $unit_start) * $current / ($unit_current * $units)}]
    return [expr {100.0 * (($end - $start) / $ideal - 1.0)}]
}

# least-squares line through the points, as {slope offset}
proc measure::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "line fit needs as many x as y"
    }
    if {[llength $xs] < 2} {
        error "line fit needs two points or more"
    }
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        measure::number $x
        measure::number $y
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator <= 1e-30 * $n * $sxx} {
        error "line fit has no spread in x"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# largest deviation of every point from the least-squares line, in percent
# of span; unlike inl_pct the caller chooses the points
proc measure::line_inl_pct {xs ys span} {
    if {[llength $xs] < 3} {
        error "inl fit needs three points or more"
    }
    measure::number $span
    if {$span <= 0} {
        error "inl span must be positive"
    }
    lassign [measure::line_fit $xs $ys] slope offset
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $offset - $slope * $x))}]
    }
    return [expr {100.0 * $worst / $span}]
}

# percent by which a figure exceeds its reference, 100 (figure / reference - 1)
proc measure::excess_pct {figure reference} {
    measure::number $figure
    measure::number $reference
    if {$figure <= 0 || $reference <= 0} {
        error "figure $figure and reference $reference must be positive"
    }
    return [expr {100.0 * (double($figure) / $reference - 1.0)}]
}

# held stage gain errors from a dark and a full-scale frame at each gain. The
# frames dict maps gain,frame (0 dark, 1 lit) to {ctia change, held output}, and
# the stage inverts, so the held output falls as the ctia rises. Returns rows
# {gain change held measured error_pct}
proc measure::stage_errors {frames gains} {
    set rows {}
    foreach gain $gains {
        foreach frame {0 1} {
            if {![dict exists $frames $gain,$frame]} {
                error "no [lindex {dark lit} $frame] frame at gain $gain"
            }
        }
        lassign [dict get $frames $gain,0] dark_change dark_held
        lassign [dict get $frames $gain,1] lit_change lit_held
        foreach value [list $gain $dark_change $dark_held $lit_change $lit_held] {
            measure::number $value
        }
        set change [expr {$lit_change - $dark_change}]
        if {$change <= 0} {
            error "ctia change at gain $gain is not positive"
        }
        set held [expr {$lit_held - $dark_held}]
        set measured [expr {-$held / $change}]
        lappend rows [list $gain $change $held $measured [expr {100.0 * ($measured / $gain - 1.0)}]]
    }
    if {[dict size $frames] != 2 * [llength $gains]} {
        error "[dict size $frames] stage frames, expected [expr {2 * [llength $gains]}]"
    }
    return $rows
}

# one stage line of a bench, {gain frame clamp_time sample_time clamp sample held},
# as {gain frame change held}, after checking that it spans the window
proc measure::stage_line {fields window} {
    if {[llength $fields] != 7} {
        error "a stage line has 7 values, not [llength $fields]"
    }
    foreach value $fields {
        measure::number $value
    }
    lassign $fields gain frame clamp_time sample_time clamp sample held
    if {$frame ni {0 1}} {
        error "frame $frame is neither dark (0) nor lit (1)"
    }
    if {abs($sample_time - $clamp_time - $window) > 10e-9} {
        error [format "window of %.4g s at gain %g is not the %g us window" [expr {$sample_time - $clamp_time}] $gain [expr {$window * 1e6}]]
    }
    list $gain $frame [expr {$sample - $clamp}] $held
}
