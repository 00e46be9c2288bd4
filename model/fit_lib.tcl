source [file join [file dirname [info script]] .. benches lib measure.tcl]

namespace eval fit {}

# ngspice in batch mode from the project's root; a non-zero exit, an error or
# a failed measurement in the log voids the run
proc fit::ngspice {deck log} {
    fit::ngspice_all [list $deck $log]
}

# several decks at once, one ngspice process and one thread each, given as
# deck log pairs; a failure of any voids them all
proc fit::ngspice_all {runs} {
    if {[llength $runs] == 0 || [llength $runs] % 2} {
        error "ngspice runs come as deck and log pairs"
    }
    set script "failed=\n"
    set index 0
    foreach {deck log} $runs {
        append script "ngspice -b [fit::quoted $deck] > [fit::quoted $log] 2>&1 &\npid$index=\$!\n"
        incr index
    }
    set index 0
    foreach {deck log} $runs {
        append script "wait \$pid$index || failed=\"\$failed [fit::quoted $deck]\"\n"
        incr index
    }
    append script {[ -z "$failed" ] || { echo "ngspice exited non-zero on$failed"; exit 1; }}
    if {[catch {exec sh -c $script} message]} {
        error "ngspice failed: $message"
    }
    foreach {deck log} $runs {
        set text [measure::contents $log log]
        foreach line [split $text \n] {
            if {[regexp -nocase {error|failed|no such vector|out of interval} $line]} {
                error "ngspice on $deck: $line"
            }
        }
    }
}

proc fit::quoted {path} {
    if {[string first ' $path] >= 0} {
        error "a quote in the path $path"
    }
    return '$path'
}

# lines of 'key value ...' from a deck's echo file, as a dict of key to a
# list of records; every value must be a number and every record of a key
# must have the count given in counts
proc fit::records {path counts} {
    set text [measure::contents $path records]
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set key [lindex $fields 0]
        if {![dict exists $counts $key]} {
            error "$path line $number: unknown record $key"
        }
        set values [lrange $fields 1 end]
        if {[llength $values] != [dict get $counts $key]} {
            error "$path line $number: $key holds [llength $values] values, expected [dict get $counts $key]"
        }
        foreach value $values {
            if {[catch {measure::number $value}]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        dict lappend result $key $values
    }
    return $result
}

# open-loop gain at each level from the ctia output x and the error e at IN
# along a ramp: -dx/de of the line through the points within width of it
proc fit::open_loop_gains {xs es levels width} {
    set gains {}
    foreach level $levels {
        set near_x {}
        set near_e {}
        foreach x $xs e $es {
            if {abs($x - $level) <= $width} {
                lappend near_x $x
                lappend near_e $e
            }
        }
        if {[llength $near_x] < 3} {
            error "fewer than three ramp points within $width V of the level $level V"
        }
        set slope [lindex [measure::line_fit $near_x $near_e] 0]
        if {$slope >= 0} {
            error "error voltage at IN does not fall as the ctia output rises at $level V"
        }
        lappend gains [expr {-1.0 / $slope}]
    }
    return $gains
}

# lag of a first-order loop behind a ramp that started at start: delta is
# the ramp's output at time and slope its rate once the lag has built up
proc fit::ramp_lag {delta time slope start} {
    foreach value [list $delta $time $slope $start] {
        measure::number $value
    }
    if {$slope == 0} {
        error "ramp has no slope"
    }
    set lag [expr {$time - $start - $delta / $slope}]
    if {$lag < 0 || $lag > $time - $start} {
        error "ramp lag [format %.4g $lag] s lies outside 0 to the ramp's length"
    }
    return $lag
}

# held outputs that frames_tb prints, in frame order
proc fit::held {text count} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^held (\d+) (\S+)$} $line -> index value]} {
            if {$index != [llength $values]} {
                error "held output $index out of order"
            }
            measure::number $value
            lappend values $value
        }
    }
    if {[llength $values] != $count} {
        error "model printed [llength $values] held outputs, expected $count"
    }
    return $values
}

# model parameters as 'name value' lines, in the order given
proc fit::write_params {path names values} {
    set handle [open $path w]
    puts $handle "# fitted by model/fit.tcl at corner $::env(SIGNOFF_CORNER)"
    foreach name $names {
        if {![dict exists $values $name]} {
            close $handle
            error "no fitted value for $name"
        }
        set value [dict get $values $name]
        measure::number $value
        puts $handle [format "%s %.10g" $name $value]
    }
    close $handle
}

# span of a setting's sweep: full scale where its reach exceeds it by
# margin, else its reach less margin
proc fit::sweep_span {reach full margin} {
    foreach value [list $reach $full $margin] {
        measure::number $value
    }
    if {$reach <= 2 * $margin} {
        error "setting reaches only [format %.4f $reach] V"
    }
    return [expr {min($full, $reach - $margin)}]
}
