# draws doc/sweep.png from the sweep.csv files that make sweep copies into
# build/sweep/CORNER:
#   tclsh doc/plot_sweep.tcl build/sweep
source [file join [file dirname [info script]] chart.tcl]

set folder [lindex $argv 0]
set corners {tt ss_cold ss_hot ff_hot ff_hot_low}
set colours {1 #2471a3 2 #229954 4 #c0392b}

chart::begin 900 440
set panel [chart::panel 90 40 700 340 -0.5 15.5 -2 1 \
    "fitted model, held slope error of every setting at every corner" "code (N = 1 + code)" "slope error (%)" \
    {0 3 7 11 15} {-2 -1.5 -1 -0.5 0 0.5 1}]
chart::line $panel {-0.5 15.5} {-1 -1} #888888 1.0
chart::line $panel {-0.5 15.5} {1 1} #888888 1.0
foreach corner $corners {
    set handle [open [file join $folder $corner sweep.csv] r]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    foreach gain {1 2 4} {
        set codes {}
        set errors {}
        foreach line $lines {
            lassign [split $line ,] code setting slope
            if {$setting == $gain} {
                lappend codes $code
                lappend errors $slope
            }
        }
        if {[llength $codes] != 16} {
            error "sweep.csv at $corner holds [llength $codes] codes at ${gain}x"
        }
        chart::line $panel $codes $errors [dict get $colours $gain] [expr {$corner eq "tt" ? 2.2 : 1.0}]
    }
}
chart::key 720 70 [list 1x #2471a3 2x #229954 4x #c0392b]
chart::text 720 140 "one line for each corner" 11
chart::text 720 156 "tt drawn thick" 11
chart::text 720 172 "grey: the 1 % limit" 11
chart::text 90 390 "Against G T / (N C) with C the lone kit unit of the same run, dark frame subtracted." 11
chart::write [file join [file dirname [info script]] sweep.png] "doc/plot_sweep.tcl from the model bench's sweep at every corner (make sweep)"
