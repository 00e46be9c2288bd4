# draws doc/frame.png from the frame bench's waveform at tt:
#   tclsh doc/plot_frame.tcl build/signoff/readout.sim.frame/spec/frame/tt/frame_wave.dat
source [file join [file dirname [info script]] .. benches lib measure.tcl]

set source [lindex $argv 0]
set names {out smp rst_i rst_s valid ctia_out gain_out}
set rows [measure::read_table $source [expr {2 * [llength $names]}]]

set width 900
set panel 300
set margin 60
set colours {out #c0392b ctia_out #2471a3 gain_out #229954}
set logic_colours {rst_i #6c3483 rst_s #b9770e smp #17202a valid #d35400}

proc x_of {time from to} {
    expr {$::margin + ($time - $from) / ($to - $from) * ($::width - 2 * $::margin)}
}

# one polyline, the low and high point of each pixel column
proc trace {column from to top height low high colour} {
    set points {}
    set bucket ""
    foreach row $::rows {
        set time [lindex $row 0]
        if {$time < $from || $time > $to} continue
        set value [lindex $row [expr {2 * $column + 1}]]
        set x [x_of $time $from $to]
        set y [expr {$top + $height - ($value - $low) / ($high - $low) * $height}]
        set pixel [expr {int($x)}]
        if {$pixel ne $bucket} {
            if {$bucket ne ""} {
                lappend points [format "%d,%.1f" $bucket $least] [format "%d,%.1f" $bucket $most]
            }
            set bucket $pixel
            set least $y
            set most $y
        }
        set least [expr {min($least, $y)}]
        set most [expr {max($most, $y)}]
    }
    if {$bucket ne ""} {
        lappend points [format "%d,%.1f" $bucket $least] [format "%d,%.1f" $bucket $most]
    }
    return "push graphic-context\nfill none\nstroke '$colour'\nstroke-width 1.2\npolyline [join $points { }]\npop graphic-context"
}

proc panel {from to top title} {
    set drawing_lines {}
    set analog [expr {$::panel * 0.6}]
    lappend drawing_lines "fill black\nstroke none\nfont-size 13\ntext $::margin,[expr {$top - 8}] '$title'"
    lappend drawing_lines "fill none\nstroke '#999999'\nrectangle $::margin,$top [expr {$::width - $::margin}],[expr {$top + $::panel}]"
    foreach volts {0.4 0.8 1.2} {
        set y [expr {$top + $analog - ($volts - 0.2) / 1.2 * $analog}]
        lappend drawing_lines "fill black\nstroke none\nfont-size 11\ntext 8,[expr {$y + 4}] '$volts V'"
        lappend drawing_lines "stroke '#dddddd'\nline $::margin,$y [expr {$::width - $::margin}],$y"
    }
    foreach {name colour} $::colours {
        lappend drawing_lines [trace [lsearch $::names $name] $from $to $top $analog 0.2 1.4 $colour]
    }
    set lane [expr {($::panel - $analog) / 4.0}]
    set index 0
    foreach {name colour} $::logic_colours {
        set lane_top [expr {$top + $analog + $index * $lane + 3}]
        lappend drawing_lines [trace [lsearch $::names $name] $from $to $lane_top [expr {$lane - 6}] 0 1.9 $colour]
        lappend drawing_lines "fill '$colour'\nstroke none\nfont-size 11\ntext [expr {$::width - $::margin + 4}],[expr {$lane_top + $lane / 2}] '$name'"
        incr index
    }
    set step [expr {($to - $from) > 60e-6 ? 20e-6 : 5e-6}]
    for {set time [expr {ceil($from / $step) * $step}]} {$time <= $to} {set time [expr {$time + $step}]} {
        set x [x_of $time $from $to]
        lappend drawing_lines "fill black\nstroke none\nfont-size 11\ntext [expr {$x - 12}],[expr {$top + $::panel + 14}] '[format %.0f [expr {$time * 1e6}]] us'"
    }
    return [join $drawing_lines \n]
}

set height [expr {2 * $panel + 120}]
set drawing_lines [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height" "font DejaVu-Sans"]
lappend drawing_lines [panel 0 178e-6 30 "frame bench at tt: ramp, three blank frames, full scale, dark, dark and lit at code 3 and 4x (out red, ctia_out blue, gain_out green)"]
lappend drawing_lines [panel 84e-6 112e-6 [expr {$panel + 90}] "full-scale frame: ctia reset, clamp, 20 us window, sample, hold, valid"]

set directory [file dirname [info script]]
set drawing [file join $directory frame.mvg]
set handle [open $drawing w]
puts $handle [join $drawing_lines \n]
close $handle
exec magick mvg:$drawing -strip [file join $directory frame.png]
file delete $drawing
