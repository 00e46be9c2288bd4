# draws doc/noise.png from the noise bench's figures at one corner:
#   tclsh doc/plot_noise.tcl build/signoff/readout.sim.noise/spec/noise/ff_hot_low/post.log ff_hot_low
source [file join [file dirname [info script]] chart.tcl]

lassign $argv source corner
set figures [chart::figures $source]
set blocks {ctia_pair ctia_sinks ctia_rest int_bank gain_stage driver bias pad references logic_pins}

chart::begin 900 420
set panel [chart::panel 80 40 860 330 -0.5 [expr {[llength $blocks] + 0.5}] 0 400 \
    "read noise by block at $corner, 0.25 pF and 4x, input-referred (e- rms)" "" "e- rms" {} {0 100 200 300 400}]
set slot 0
foreach block [concat $blocks total] {
    if {$block eq "total"} {
        set loaded [dict get $figures read_noise_e]
        set bare [dict get $figures read_noise_bare_e]
    } else {
        set loaded [dict get $figures ${block}_e]
        set bare [dict get $figures bare_${block}_e]
    }
    chart::bar $panel [expr {$slot - 0.18}] 0.34 $loaded #2471a3
    chart::bar $panel [expr {$slot + 0.18}] 0.34 $bare #c0392b
    chart::text [expr {[chart::x_of $panel $slot] - 30}] 348 [string map {_ { }} $block] 11
    incr slot
}
chart::key 330 60 [list "unused units on the output (design)" #2471a3 "unused units disconnected" #c0392b]
chart::text 80 380 "The variances add, so the total bar is the root sum of squares of the others. Limit 400 e-." 11
chart::write [file join [file dirname [info script]] noise.png] "doc/plot_noise.tcl from the noise bench at $corner"
