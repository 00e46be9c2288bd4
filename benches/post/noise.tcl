source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
set log [file join $folder run.log]
measure::check_levels $log

set electron 1.602176634e-19
set window 20e-6
set band 10e3
set pi [expr {acos(-1.0)}]

# magnitude of a {f re im} table at the row nearest the band, after checking
# that |H| f is flat to 1 % over the table, which spans the band
proc in_band {path scaled} {
    global band pi
    set rows [measure::read_table $path 3]
    set values {}
    set nearest {}
    foreach row $rows {
        lassign $row freq re im
        set value [expr {hypot($re, $im) * ($scaled ? 2.0 * $pi * $freq : 1.0)}]
        lappend values $value
        if {$nearest eq "" || abs(log($freq / $band)) < abs(log([lindex $nearest 0] / $band))} {
            set nearest [list $freq $value]
        }
    }
    set low [measure::least $values]
    set high [measure::largest $values]
    if {$low <= 0 || $high / $low > 1.01} {
        error "$path is not flat in band: [format %.4g $low] to [format %.4g $high]"
    }
    return [lindex $nearest 1]
}

# rms total that the deck echoes as 'NAME VALUE'
proc echoed {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name\\s+(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value] || $value <= 0} {
        error "no $name in $path"
    }
    return $value
}

# read noise in electrons, referred through the chain's own charge gain
proc read_noise {spectrum gain} {
    global folder window electron
    set volts [measure::window_noise [measure::read_table [file join $folder $spectrum] 2] $window]
    return [expr {$volts / [in_band [file join $folder $gain] 1] / $electron}]
}

set read [read_noise noise_integrate.dat gain_integrate.dat]
set bare [read_noise noise_bare.dat gain_bare.dat]

# reset kT/C: noise at IN times the input node's capacitance, which is the
# feedback capacitance over the ctia's feedback factor
set feedback [expr {1.0 / [in_band [file join $folder gain_ctia.dat] 1]}]
set node [expr {$feedback * [in_band [file join $folder beta_integrate.dat] 0]}]
set reset [expr {[echoed $log reset_total] * $node / $electron}]

puts [format "chain gain %.4f uV/e, input node %.3f pF" \
    [expr {[in_band [file join $folder gain_integrate.dat] 1] * $electron * 1e6}] [expr {$node * 1e12}]]
puts [format "read_noise_e = %.1f" $read]
puts [format "reset_noise_e = %.1f" $reset]
puts [format "read_noise_bare_e = %.1f" $bare]
