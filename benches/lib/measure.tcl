namespace eval measure {
    namespace export read_table phase_margin window_noise settle_time inl_pct check_levels least largest worst_abs in_band echoed number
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
