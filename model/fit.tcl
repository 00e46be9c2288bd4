source [file join [file dirname [info script]] fit_lib.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vref 0.45
set vrefs 1.25
set window 20e-6
set full_scale 0.8

# frame timing from cycle 15 of a frame, s
set release 0.3e-6
set clamp 1.0e-6
set sample 21.0e-6
set hold 22.4e-6
set period 22.5e-6

# channel with its bench models, pins driven by kit cells
proc channel_deck {title} {
    global env root
    return "$title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/benches/fixture.spice
.include $root/cells/channel.spice

vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u
xpad PHOTO IN VDD 0 det_pad
xchan VDD 0 IN VREF VREFS IBIAS OUT rst_i rst_s smp cs0 cs1 cs2 cs3 gb gc channel
xadc OUT 0 adc
xp1 rsti_a rst_i VDD 0 logic_pin
xp2 rsts_a rst_s VDD 0 logic_pin
xp3 smp_a smp VDD 0 logic_pin
vcs0 cs0_a 0 {sel0 * vdd}
vcs1 cs1_a 0 {sel1 * vdd}
vcs2 cs2_a 0 {sel2 * vdd}
vcs3 cs3_a 0 {sel3 * vdd}
vgb gb_a 0 {selb * vdd}
vgc gc_a 0 {selc * vdd}
xp4 cs0_a cs0 VDD 0 logic_pin
xp5 cs1_a cs1 VDD 0 logic_pin
xp6 cs2_a cs2 VDD 0 logic_pin
xp7 cs3_a cs3 VDD 0 logic_pin
xp8 gb_a gb VDD 0 logic_pin
xp9 gc_a gc VDD 0 logic_pin
"
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# meas lines that echo v(NODE) less a reference at each time as one record
proc probe {name node reference times} {
    set lines {}
    set values {}
    set index 0
    foreach time $times {
        lappend lines "meas tran ${name}_$index find v($node) at=$time"
        lappend lines "let ${name}_d$index = ${name}_$index - $reference"
        lappend values "\$&${name}_d$index"
        incr index
    }
    return [list [join $lines \n] [join $values " "]]
}

# fit runs

set x_times {0.25e-6 1.0e-6 3.0e-6 5.5e-6 11e-6 20.5e-6 21.0e-6}
set g_times {0.95e-6 11e-6 20.5e-6 21.0e-6 22.4e-6}
set o_times {0.95e-6 11e-6 20.5e-6 22.4e-6}
set ramp_times {}
for {set step 10} {$step <= 56} {incr step} {
    lappend ramp_times [expr {$step * 0.25e-6}]
}
set fit_current 7e-9
set over_current 20e-9

# the fit runs go in eight decks that ngspice runs side by side, each with its
# own record file, joined in this order afterwards
set parts {codes_0 codes_4 codes_8 codes_12 frames_1 frames_2 frames_4 over}
foreach part $parts {
    set part_records($part) [file join $folder fit_$part.txt]
    set controls($part) "set num_threads=1
save v(xchan.ctia_out) v(xchan.gain_out) v(OUT) v(IN) v(unit)
"
}

# every code: a dark ramp read once the release step has settled, then
# light at 4 us read from 6 us, once the ctia's lag behind the ramp has
# built up; the gain stage tracks at 1x
for {set code 0} {$code < 16} {incr code} {
    set current [expr {10e-9 * ($code + 1)}]
    set part codes_[expr {$code / 4 * 4}]
    set records $part_records($part)
    upvar 0 controls($part) control
    append control "
alterparam sel0 = [expr {$code & 1}]
alterparam sel1 = [expr {($code >> 1) & 1}]
alterparam sel2 = [expr {($code >> 2) & 1}]
alterparam sel3 = [expr {($code >> 3) & 1}]
alterparam selb = 0
alterparam selc = 0
alterparam photo0 = 0
alterparam photo = $current
alterparam light = 4u
alterparam tsmp = 100u
reset
tran 5n 7.5u 0 10n
"
    lassign [probe x xchan.ctia_out $vref {3e-6 4e-6 6e-6 7.5e-6}] lines x_values
    append control $lines\n
    lassign [probe e IN $vref {3e-6 4e-6 6e-6 7.5e-6}] lines e_values
    append control $lines\n
    lassign [probe u unit 0 {6e-6 7.5e-6}] lines u_values
    append control $lines\n
    append control "echo code $code $current $x_values $e_values $u_values >> $records\nsetplot const\ndestroy all\n"
}

# dark and lit frames at code 0 and each stage gain
foreach gain {1 2 4} {
    set records $part_records(frames_$gain)
    upvar 0 controls(frames_$gain) control
    foreach lit {0 1} {
        set current [expr {$lit * $fit_current / $gain}]
        append control "
alterparam sel0 = 0
alterparam sel1 = 0
alterparam sel2 = 0
alterparam sel3 = 0
alterparam selb = [expr {$gain >= 2}]
alterparam selc = [expr {$gain >= 4}]
alterparam photo0 = $current
alterparam photo = $current
alterparam light = 0.1u
alterparam tsmp = 21u
reset
tran 5n 22.45u 0 20n
"
        set values {}
        foreach {name node reference times} [list x xchan.ctia_out $vref $x_times g xchan.gain_out $vrefs $g_times o OUT $vref $o_times] {
            lassign [probe $name $node $reference $times] lines echoed
            append control $lines\n
            lappend values $echoed
        }
        append control "echo frame $gain $lit $current [join $values { }] >> $records\nsetplot const\ndestroy all\n"
    }
}

# overdriven frames for the swing limits; the one at 1x also gives the
# ctia's open-loop gain along its whole swing
set records $part_records(over)
upvar 0 controls(over) control
foreach {name gain current} [list up1 1 $over_current up4 4 $over_current down4 4 [expr {-$over_current}]] {
    append control "
alterparam selb = [expr {$gain >= 2}]
alterparam selc = [expr {$gain >= 4}]
alterparam photo0 = $current
alterparam photo = $current
alterparam tsmp = 100u
reset
tran 5n 14u 0 20n
meas tran xmax max v(xchan.ctia_out) from=1u to=14u
meas tran xmin min v(xchan.ctia_out) from=1u to=14u
meas tran gmax max v(xchan.gain_out) from=1u to=14u
meas tran gmin min v(xchan.gain_out) from=1u to=14u
meas tran omax max v(OUT) from=1u to=14u
meas tran omin min v(OUT) from=1u to=14u
echo $name \$&xmax \$&xmin \$&gmax \$&gmin \$&omax \$&omin >> $records
"
    if {$name eq "up1"} {
        lassign [probe x xchan.ctia_out $vref $ramp_times] lines x_values
        append control $lines\n
        lassign [probe e IN $vref $ramp_times] lines e_values
        append control $lines\n
        append control "echo ramp $x_values $e_values >> $records\n"
    }
    append control "setplot const\ndestroy all\n"
}

set runs {}
foreach part $parts {
    set deck "[channel_deck "model fit, $part: the channel's blocks, each loaded by its next stage"]
.param photo0=0 photo=0 light=0.1u tsmp=21u sel0=0 sel1=0 sel2=0 sel3=0 selb=0 selc=0
iph PHOTO 0 pwl(0 {photo0} {light} {photo0} {light+10n} {photo})

* lone kit unit, 10 nA from the light step
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
iunit 0 unit pwl(0 0 {light} 0 {light+10n} 10n)
runit unit 0 1T

vrsti rsti_a 0 pwl(0 {vdd} $release {vdd} [expr {$release + 1e-9}] 0)
vrsts rsts_a 0 pwl(0 {vdd} $clamp {vdd} [expr {$clamp + 1e-9}] 0)
vsmp smp_a 0 pwl(0 {vdd} {tsmp} {vdd} {tsmp+1n} 0)

.control
$controls($part)
.endc
.end
"
    write_file [file join $folder fit_$part.sp] $deck
    lappend runs [file join $folder fit_$part.sp] [file join $folder fit_$part.log]
}
fit::ngspice_all $runs

set records [file join $folder fit.txt]
set joined "start\n"
foreach part $parts {
    append joined [measure::contents $part_records($part) records]
}
write_file $records $joined

set table [fit::records $records [dict create start 0 code 12 frame [expr {3 + [llength $x_times] + [llength $g_times] + [llength $o_times]}] up1 6 up4 6 down4 6 ramp [expr {2 * [llength $ramp_times]}]]]
foreach {key count} {code 16 frame 6 up1 1 up4 1 down4 1 ramp 1} {
    if {![dict exists $table $key] || [llength [dict get $table $key]] != $count} {
        error "$records holds no $count $key records: a run stopped early"
    }
}

# frames by gain and light, each as dicts of x, g and o at their times
foreach record [dict get $table frame] {
    set gain [lindex $record 0]
    set lit [lindex $record 1]
    set values [lrange $record 3 end]
    set xs [lrange $values 0 [llength $x_times]-1]
    set values [lrange $values [llength $x_times] end]
    set gs [lrange $values 0 [llength $g_times]-1]
    set os [lrange $values [llength $g_times] end]
    set frames($gain,$lit) [dict create current [lindex $record 2]]
    foreach name {x g o} times [list $x_times $g_times $o_times] list [list $xs $gs $os] {
        foreach time $times value $list {
            dict set frames($gain,$lit) $name,$time $value
        }
    }
}
proc at {gain lit name time} {
    global frames
    if {![info exists frames($gain,$lit)] || ![dict exists $frames($gain,$lit) $name,$time]} {
        error "no $name at $time s in the frame at gain $gain"
    }
    return [dict get $frames($gain,$lit) $name,$time]
}
foreach name {up1 up4 down4} {
    set over($name) [lindex [dict get $table $name] 0]
}

# ctia: reset level, release step, leakage and lag from the dark and lit frames at 1x
# in_cap is not fitted: it is the detector's 1 pF and the pad's 0.3 pF, without
# the ota's gate and the wiring. A scratch run with 1.6 pF at ff_hot_low (commit
# e48652e) moved err_pct from 0.114 to 0.122 % and the worst sweep slope from
# 0.787 to 0.777 %
set params [dict create vref $vref vrefs $vrefs in_cap 1.3e-12]
set ctia_offset [at 1 0 x 0.25e-6]
set leak_slope [expr {([at 1 0 x 20.5e-6] - [at 1 0 x 5.5e-6]) / 15e-6}]
set reset_step [expr {[at 1 0 x 3.0e-6] - $ctia_offset - $leak_slope * (3.0e-6 - $release)}]
set early [expr {[at 1 1 x 5.5e-6] - [at 1 0 x 5.5e-6]}]
set late [expr {[at 1 1 x 11e-6] - [at 1 0 x 11e-6]}]
set ramp_slope [expr {($late - $early) / 5.5e-6}]
set ctia_lag [fit::ramp_lag $early 5.5e-6 $ramp_slope $release]

# open-loop gain along the overdriven ramp at 1x, at five levels below its top
set ramp_values [lindex [dict get $table ramp] 0]
set ramp_x [lrange $ramp_values 0 [llength $ramp_times]-1]
set ramp_e [lrange $ramp_values [llength $ramp_times] end]
set ctia_top [expr {[lindex $over(up1) 0] - $vref}]
set low [lindex $ramp_x 2]
set high [expr {$ctia_top - 0.1}]
if {$high < $low + 0.4} {
    error [format "ctia swing of %.3f V leaves no room for the open-loop gain levels" $ctia_top]
}
set levels {}
for {set index 0} {$index < 5} {incr index} {
    lappend levels [expr {$low + $index * ($high - $low) / 4.0}]
}
set gains [fit::open_loop_gains $ramp_x $ramp_e $levels 0.05]
foreach level $levels gain $gains index {0 1 2 3 4} {
    dict set params ctia_level_$index [expr {$vref + $level}]
    dict set params ctia_gain_$index $gain
}

# capacitance of every code from its lit ramp less its dark ramp; the
# charge that the error at IN draws is counted with in_cap
set in_cap [dict get $params in_cap]
set kit_units {}
foreach record [dict get $table code] {
    lassign $record code current xa xb xc xd ea eb ec ed ua ub
    set dark_x [expr {($xb - $xa) / 1e-6}]
    set dark_e [expr {($eb - $ea) / 1e-6}]
    set lit_x [expr {($xd - $xc) / 1.5e-6}]
    set lit_e [expr {($ed - $ec) / 1.5e-6}]
    set rate [expr {($lit_x - $lit_e) - ($dark_x - $dark_e)}]
    if {$rate <= 0} {
        error "code $code: the lit ramp does not rise above the dark one"
    }
    set capacitance [expr {($current + $in_cap * ($lit_e - $dark_e)) / $rate}]
    dict set params cap_code_$code $capacitance
    set excess [expr {$xc - $xb - $dark_x * 2e-6}]
    dict set params ctia_lag_$code [fit::ramp_lag $excess 6e-6 [expr {$lit_x - $dark_x}] 4.005e-6]
    lappend kit_units [expr {10e-9 * 1.5e-6 / ($ub - $ua)}]
}
set kit_unit [expr {[tcl::mathop::+ {*}$kit_units] / 16.0}]
set capacitance [dict get $params cap_code_0]
dict set params ctia_leak [expr {$leak_slope * $capacitance}]
dict set params ctia_offset $ctia_offset
dict set params ctia_reset_step $reset_step
dict set params ctia_min [lindex $over(down4) 1]
dict set params ctia_max [lindex $over(up1) 0]

# gain stage: held gains from the tracked ramps, lit less dark, late in the window
foreach gain {1 2 4} {
    set ctia_change [expr {([at $gain 1 x 20.5e-6] - [at $gain 0 x 20.5e-6]) - ([at $gain 1 x 11e-6] - [at $gain 0 x 11e-6])}]
    set stage_change [expr {([at $gain 1 g 20.5e-6] - [at $gain 0 g 20.5e-6]) - ([at $gain 1 g 11e-6] - [at $gain 0 g 11e-6])}]
    if {$ctia_change <= 0} {
        error "ctia does not rise in the lit frame at gain $gain"
    }
    dict set params stage_gain_$gain [expr {-$stage_change / $ctia_change}]
    set slopes($gain) [expr {(([at $gain 1 x 21.0e-6] - [at $gain 0 x 21.0e-6]) - ([at $gain 1 x 20.5e-6] - [at $gain 0 x 20.5e-6])) / 0.5e-6}]
}
set stage_gain [dict get $params stage_gain_1]
set stage_offset [at 1 0 g 0.95e-6]
dict set params stage_offset $stage_offset
dict set params clamp_pedestal [expr {[at 1 0 g 21.0e-6] + $stage_gain * ([at 1 0 x 21.0e-6] - [at 1 0 x 1.0e-6]) - $stage_offset}]
dict set params stage_min [lindex $over(up4) 3]
dict set params stage_max [lindex $over(down4) 2]

# driver
set driver_gain [expr {-([at 1 1 o 20.5e-6] - [at 1 1 o 11e-6]) / ([at 1 1 g 20.5e-6] - [at 1 1 g 11e-6])}]
set driver_offset [at 1 0 o 0.95e-6]
dict set params driver_gain $driver_gain
dict set params driver_offset $driver_offset
dict set params driver_pedestal [expr {[at 1 0 o 22.4e-6] - $driver_offset - $driver_gain * ($stage_offset - [at 1 0 g 22.4e-6])}]
dict set params driver_min [lindex $over(down4) 5]
dict set params driver_max [lindex $over(up4) 4]

# model runs
set names {vref vrefs}
for {set code 0} {$code < 16} {incr code} {
    lappend names cap_code_$code
}
for {set code 0} {$code < 16} {incr code} {
    lappend names ctia_lag_$code
}
lappend names in_cap
foreach index {0 1 2 3 4} {
    lappend names ctia_level_$index
}
foreach index {0 1 2 3 4} {
    lappend names ctia_gain_$index
}
lappend names ctia_leak ctia_offset ctia_reset_step ctia_min ctia_max \
    stage_gain_1 stage_gain_2 stage_gain_4 stage_lag_1 stage_lag_2 stage_lag_4 stage_offset \
    clamp_pedestal sample_pedestal_1 sample_pedestal_2 sample_pedestal_4 stage_min stage_max \
    driver_gain driver_offset driver_pedestal driver_min driver_max

set image [file join $folder frames.vvp]
exec iverilog -g2012 -Wall -o $image $root/model/channel_model.sv $root/model/frames_tb.sv 2>@1
set sweep_image [file join $folder frames_sweep.vvp]
exec iverilog -g2012 -Wall -P frames_tb.STEP_NS=20 -o $sweep_image $root/model/channel_model.sv $root/model/frames_tb.sv 2>@1

# held outputs less vref for frames of {code gain current}
proc model_frames {image params_path name frames} {
    global folder vref
    set path [file join $folder $name.frames]
    set text {}
    foreach frame $frames {
        append text [join $frame " "]\n
    }
    write_file $path $text
    if {[catch {exec vvp -n $image +params=$params_path +frames=$path 2>@1} output]} {
        error "model run $name failed: $output"
    }
    set values {}
    foreach value [fit::held $output [llength $frames]] {
        lappend values [expr {$value - $vref}]
    }
    return $values
}

# sample pedestal and stage lag of each gain, from the model's own held
# outputs without them against the transistors' in the fit frames
set calibration {}
set targets {}
foreach gain {1 2 4} {
    dict set params sample_pedestal_$gain 0.0
    dict set params stage_lag_$gain 0.0
    foreach lit {0 1} {
        lappend calibration [list 0 $gain [dict get $frames($gain,$lit) current]]
        lappend targets [at $gain $lit o 22.4e-6]
    }
}
set params_path [file join $folder model.params]
fit::write_params $params_path $names $params
set first [model_frames $image $params_path calibration $calibration]
foreach gain {1 2 4} dark_model {0 2 4} {
    set dark_error [expr {[lindex $first $dark_model] - [lindex $targets $dark_model]}]
    set lit_error [expr {[lindex $first $dark_model+1] - [lindex $targets $dark_model+1]}]
    dict set params sample_pedestal_$gain [expr {$dark_error / $driver_gain}]
    set lag [expr {($lit_error - $dark_error) / ($driver_gain * [dict get $params stage_gain_$gain] * $slopes($gain))}]
    # a lag that fits below zero is no lag; the residual check below judges what is left
    if {$lag < 0} {
        puts [format "stage lag at %dx fits as %.3g s and is set to zero" $gain $lag]
        set lag 0.0
    }
    dict set params stage_lag_$gain $lag
}
fit::write_params $params_path $names $params
set second [model_frames $image $params_path calibration $calibration]
# what a lag set to zero leaves is judged here, at 0.2 mV and 0.1 % of the held output
set residuals {}
foreach value $second target $targets {
    set residual [expr {$value - $target}]
    lappend residuals [expr {1e3 * $residual}]
    if {abs($residual) > 0.2e-3 + 1e-3 * abs($target)} {
        error [format "the fitted model misses a fit frame by %.3f mV on %.4f V" [expr {1e3 * $residual}] $target]
    }
}
puts [format "fit residual, held outputs of the fit frames: %s mV" [join [lmap value $residuals {format %+.4f $value}] " "]]

puts [format "kit unit %.3f fF, code 0 %.3f fF, code 15 %.3f fF" [expr {$kit_unit * 1e15}] [expr {$capacitance * 1e15}] [expr {[dict get $params cap_code_15] * 1e15}]]
puts [format "ctia offset %+.3f mV, release step %+.3f mV, lag %.1f ns in the frame at 1x, leakage %+.3f pA, swing %.3f to %.3f V" \
    [expr {$ctia_offset * 1e3}] [expr {$reset_step * 1e3}] [expr {$ctia_lag * 1e9}] [expr {[dict get $params ctia_leak] * 1e12}] \
    [dict get $params ctia_min] [dict get $params ctia_max]]
puts [format "ctia lag at code 0 %.1f ns, at code 15 %.1f ns" [expr {[dict get $params ctia_lag_0] * 1e9}] [expr {[dict get $params ctia_lag_15] * 1e9}]]
puts "ctia open-loop gain: [join [lmap level $levels gain $gains {format {%.0f at %.3f V} $gain [expr {$vref + $level}]}] {, }]"
foreach gain {1 2 4} {
    puts [format "stage %dx: gain %.5f, lag %.1f ns, sample pedestal %+.3f mV" $gain [dict get $params stage_gain_$gain] \
        [expr {[dict get $params stage_lag_$gain] * 1e9}] [expr {[dict get $params sample_pedestal_$gain] * 1e3}]]
}
puts [format "stage offset %+.3f mV, clamp pedestal %+.3f mV, swing %.3f to %.3f V" [expr {$stage_offset * 1e3}] \
    [expr {[dict get $params clamp_pedestal] * 1e3}] [dict get $params stage_min] [dict get $params stage_max]]
puts [format "driver gain %.5f, offset %+.3f mV, pedestal %+.3f mV, swing %.3f to %.3f V" $driver_gain [expr {$driver_offset * 1e3}] \
    [expr {[dict get $params driver_pedestal] * 1e3}] [dict get $params driver_min] [dict get $params driver_max]]

# agreement: three lit frames in a row on the transistors against the model
# under the same sequence. The run starts from the operating point at cycle 15,
# where every switch is in reset and so every node has a DC path, with the
# references settled as their 5 us ramps leave them; no supply ramp is needed

set currents {2.5e-9 5e-9 10e-9}
set pwl_i "0 [lindex $currents 0]"
set pwl_rsti "0 {vdd} $release {vdd}"
set pwl_rsts "0 {vdd} $clamp {vdd}"
set pwl_smp "0 {vdd} $sample {vdd}"
set index 0
foreach current $currents {
    set start [expr {$index * $period}]
    if {$index > 0} {
        set change [expr {$start - 1.0e-6}]
        append pwl_i " $change [lindex $currents $index-1] [expr {$change + 10e-9}] $current"
        set assert [expr {$start - 1.4e-6}]
        append pwl_rsti " $assert 0 [expr {$assert + 1e-9}] {vdd} [expr {$start + $release}] {vdd}"
        append pwl_rsts " $start 0 [expr {$start + 1e-9}] {vdd} [expr {$start + $clamp}] {vdd}"
        append pwl_smp " $start 0 [expr {$start + 1e-9}] {vdd} [expr {$start + $sample}] {vdd}"
    }
    append pwl_rsti " [expr {$start + $release + 1e-9}] 0"
    append pwl_rsts " [expr {$start + $clamp + 1e-9}] 0"
    append pwl_smp " [expr {$start + $sample + 1e-9}] 0"
    incr index
}
set agree_records [file join $folder agree.txt]
set holds {}
set control "set num_threads=1
save v(OUT)
tran 5n [expr {2 * $period + $hold + 50e-9}] 0 20n
"
set index 0
foreach current $currents {
    set time [expr {$index * $period + $hold}]
    append control "meas tran held_$index find v(OUT) at=$time\nlet held_d$index = held_$index - $vref\n"
    lappend holds "\$&held_d$index"
    incr index
}
append control "echo held [join $holds { }] > $agree_records\n"
set deck "[channel_deck {model agreement: three lit frames at code 0 and 1x}]
iph PHOTO 0 pwl($pwl_i)
vrsti rsti_a 0 pwl($pwl_rsti)
vrsts rsts_a 0 pwl($pwl_rsts)
vsmp smp_a 0 pwl($pwl_smp)
.param sel0=0 sel1=0 sel2=0 sel3=0 selb=0 selc=0

.control
$control
.endc
.end
"
write_file [file join $folder agree.sp] $deck
fit::ngspice [file join $folder agree.sp] [file join $folder agree.log]
set transistor [lindex [dict get [fit::records $agree_records [dict create held 3]] held] 0]
set model [model_frames $image $params_path agree [lmap current $currents {list 0 1 $current}]]
set errors {}
foreach current $currents want $transistor got $model {
    if {$want <= 0} {
        error "transistor held output at [format %.1f [expr {$current * 1e9}]] nA is not above vref"
    }
    set error [expr {100.0 * ($got - $want) / $want}]
    lappend errors [expr {abs($error)}]
    puts [format "agreement at %.1f nA: transistors %.5f V, model %.5f V, error %+.3f %%" [expr {$current * 1e9}] $want $got $error]
}
puts [format "err_pct = %.4f" [measure::largest $errors]]

# sweep of the fitted model over all 48 settings: a dark frame, a probe at
# half scale and an overdriven frame give each setting's reach and span,
# then eight lit frames spread over the span give its slope and inl

set settings {}
foreach gain {1 2 4} {
    for {set code 0} {$code < 16} {incr code} {
        lappend settings [list $code $gain [expr {$window * $gain / (($code + 1) * $kit_unit)}]]
    }
}
set sweep_frames {}
foreach setting $settings {
    lassign $setting code gain nominal
    foreach scale {0.0 0.5 3.0} {
        lappend sweep_frames [list $code $gain [expr {$scale * $full_scale / $nominal}]]
    }
}
set first [model_frames $sweep_image $params_path sweep_reach $sweep_frames]
set sweep_frames {}
set spans {}
set probes {}
foreach setting $settings {dark probe overdriven} $first {
    lassign $setting code gain nominal
    set slope [expr {($probe - $dark) / (0.5 * $full_scale / $nominal)}]
    if {$slope <= 0} {
        error "model output does not rise with light at code $code and ${gain}x"
    }
    set span [fit::sweep_span [expr {$overdriven - $dark}] $full_scale 0.01]
    lappend spans $span
    lappend sweep_frames [list $code $gain 0.0]
    for {set point 1} {$point <= 8} {incr point} {
        lappend sweep_frames [list $code $gain [expr {$point / 8.0 * $span / $slope}]]
    }
}
set second [model_frames $sweep_image $params_path sweep $sweep_frames]
set rows [list "code,gain,slope_err_pct,inl_pct,swing_v"]
set slope_errors {}
set inls {}
set index 0
foreach setting $settings span $spans {
    lassign $setting code gain nominal
    set currents {}
    set changes {}
    set dark [lindex $second $index]
    foreach frame [lrange $sweep_frames $index [expr {$index + 8}]] held [lrange $second $index [expr {$index + 8}]] {
        lappend currents [lindex $frame 2]
        lappend changes [expr {$held - $dark}]
    }
    incr index 9
    set slope [lindex [measure::line_fit $currents $changes] 0]
    set slope_error [expr {100.0 * ($slope / $nominal - 1.0)}]
    set inl [measure::line_inl_pct $currents $changes $span]
    lappend slope_errors $slope_error
    lappend inls $inl
    lappend rows [format "%d,%d,%.4f,%.4f,%.4f" $code $gain $slope_error $inl $span]
}
write_file [file join $folder sweep.csv] [join $rows \n]\n
puts [format "sweep: worst slope error %+.4f %%, worst inl %.4f %%FS, least span %.3f V" \
    [measure::worst_abs $slope_errors] [measure::largest $inls] [measure::least $spans]]
puts [format "sweep_slope_err_pct = %.4f" [expr {abs([measure::worst_abs $slope_errors])}]]
puts [format "sweep_inl_pct = %.4f" [measure::largest $inls]]
