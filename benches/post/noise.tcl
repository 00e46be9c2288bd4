source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
set log [file join $folder run.log]
measure::check_levels $log

set electron 1.602176634e-19
set window 20e-6
set band 10e3

# read noise in electrons, referred through the chain's own charge gain
proc read_noise {spectrum gain} {
    global folder window electron band
    set volts [measure::window_noise [measure::read_table [file join $folder $spectrum] 2] $window]
    return [expr {$volts / [measure::in_band [measure::read_table [file join $folder $gain] 3] $band 1] / $electron}]
}

set read [read_noise noise_integrate.dat gain_integrate.dat]
set bare [read_noise noise_bare.dat gain_bare.dat]

# reset kT/C: noise at IN times the input node's capacitance, which is the
# feedback capacitance over the ctia's feedback factor
set feedback [expr {1.0 / [measure::in_band [measure::read_table [file join $folder gain_ctia.dat] 3] $band 1]}]
set node [expr {$feedback * [measure::in_band [measure::read_table [file join $folder noise_gain.dat] 3] $band 0]}]
set reset [expr {[measure::echoed $log reset_total] * $node / $electron}]

puts [format "chain gain %.4f uV/e, input node %.3f pF" \
    [expr {[measure::in_band [measure::read_table [file join $folder gain_integrate.dat] 3] $band 1] * $electron * 1e6}] [expr {$node * 1e12}]]
puts [format "read_noise_e = %.1f" $read]
puts [format "reset_noise_e = %.1f" $reset]
puts [format "read_noise_bare_e = %.1f" $bare]
