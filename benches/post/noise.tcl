source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
set log [file join $folder run.log]
set levels [measure::check_levels $log]

set electron 1.602176634e-19
set band 100e3

# held gain from the lit and dark windows
set text [measure::contents $log log]
if {![regexp -line {^held\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text -> clamp_time sample_time lit dark current]} {
    error "no held line in $log"
}
foreach value [list $clamp_time $sample_time $lit $dark $current] {
    measure::number $value
}
set window [expr {$sample_time - $clamp_time}]
if {abs($window - 20e-6) > 0.2e-6} {
    error "window of [format %.3f [expr {$window * 1e6}]] us is not the sequencer's 20 us"
}
set gain [expr {($lit - $dark) * $electron / ($current * $window)}]
if {$gain <= 0} {
    error "held output does not rise with the photocurrent"
}

# parasitic capacitance of the summing nodes, as the clamp probe weights it
if {![regexp -line {^parasitic\s+(\S+)\s+(\S+)\s*$} $text -> sum_cp drv_cp]} {
    error "no parasitic line in $log"
}
foreach value [list $sum_cp $drv_cp] {
    measure::number $value
    if {$value < 0 || $value > 0.5} {
        error "summing node parasitic of $value Cf is out of range"
    }
}

# read noise of both states
set sample [measure::read_spectra [file join $folder sample.dat]]
set clamp [measure::read_spectra [file join $folder clamp.dat]]
set freqs [dict get $sample frequency]
if {$freqs ne [dict get $clamp frequency]} {
    error "sample and clamp spectra have different frequencies"
}
set read [expr {sqrt([measure::two_state_variance $freqs [dict get $sample total] [dict get $clamp total] $window $band]) / $gain}]

# bare bank; the unused units load only the ctia output, so the held gain stands
set bare_sample [measure::read_spectra [file join $folder bare_sample.dat]]
set bare_clamp [measure::read_spectra [file join $folder bare_clamp.dat]]
set bare [expr {sqrt([measure::two_state_variance [dict get $bare_sample frequency] [dict get $bare_sample total] [dict get $bare_clamp total] $window $band]) / $gain}]

# breakdown by block
# the extraction numbers resistor units, so there the thirteen of the sinks'
# bias diode (about 10 e- together) count with the sinks' own four
set classes {
    ctia_pair {*.xctia.xota.xinput_*}
    ctia_sinks {*.xctia.xota.xsink* *.xctia.xota.x[0-9]*.x0.r*}
    ctia_rest {*.xctia.xota.*}
    int_bank {*.xctia.xbank.*}
    gain_stage {*.xgain_ota.* *.xgain_net.*}
    driver {*.xdrv_ota.* *.xdrv_net.*}
    bias {*.xbias.*}
    pad {*.xpad.*}
    references {*.xvref.* *.xvrefs.*}
    logic_pins {*.xpin*}
}
set blocks [measure::noise_blocks $sample $clamp $classes $window $band]
set bare_blocks [measure::noise_blocks $bare_sample $bare_clamp $classes $window $band]
foreach {name parts total} [list loaded $blocks $read bare $bare_blocks $bare] {
    set sum [tcl::mathop::+ {*}[dict values $parts]]
    if {abs(sqrt($sum) / $gain - $total) > 0.02 * $total} {
        error "$name blocks add up to [format %.1f [expr {sqrt($sum) / $gain}]] e- against [format %.1f $total] e-"
    }
}

# reset kT/C: noise at IN times the input node's capacitance, which is the
# feedback capacitance times the ctia's noise gain
set node [expr {[measure::echoed $log ctia_cf] * [measure::echoed $log ctia_noise_gain]}]
set reset [expr {[measure::echoed $log reset_total] * $node / $electron}]

puts [format "held gain %.4f uV/e over %.3f us, input node %.3f pF, summing nodes %.3f and %.3f Cf" \
    [expr {$gain * 1e6}] [expr {$window * 1e6}] [expr {$node * 1e12}] $sum_cp $drv_cp]
puts [format "read_noise_e = %.1f" $read]
foreach group {sink cascode} {
    set margins {}
    foreach {name value} $levels {
        if {[string match ${group}_*_margin $name]} {
            lappend margins $value
        }
    }
    if {[llength $margins] == 0} {
        error "no $group margin levels in $log"
    }
    puts [format "%s_margin_mv = %.1f" $group [expr {1e3 * [measure::least $margins]}]]
}
# read noise from 1 nV/rtHz of white noise at each reference pin
foreach reference {vref vrefs} {
    set transfer {}
    foreach state {sample clamp} {
        set rows [measure::read_table [file join $folder ${reference}_$state.dat] 2]
        set reference_freqs [lmap row $rows {lindex $row 0}]
        if {$reference_freqs ne $freqs} {
            error "${reference}_$state.dat does not hold the noise frequencies"
        }
        lappend transfer [lmap row $rows {expr {abs([lindex $row 1])}}]
    }
    set variance [measure::two_state_variance $freqs {*}$transfer $window $band]
    puts [format "%s_e_per_nv = %.3f" $reference [expr {sqrt($variance) * 1e-9 / $gain}]]
}
puts [format "reset_noise_e = %.1f" $reset]
puts [format "read_noise_bare_e = %.1f" $bare]
puts [format "bare_excess_pct = %.1f" [measure::excess_pct $bare $read]]
dict for {block variance} $blocks {
    puts [format "%s_e = %.1f" $block [expr {sqrt($variance) / $gain}]]
}
dict for {block variance} $bare_blocks {
    puts [format "bare_%s_e = %.1f" $block [expr {sqrt($variance) / $gain}]]
}
