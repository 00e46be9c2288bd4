source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
measure::check_levels [file join $folder run.log]

set files [lsort [glob -nocomplain -directory $folder loop_*.dat]]
if {[llength $files] == 0} {
    puts stderr "no loop gain files in $folder"
    exit 1
}

set margins {}
foreach path $files {
    set state [string range [file rootname [file tail $path]] 5 end]
    set margin [measure::phase_margin [measure::read_table $path 3]]
    puts [format "margin %-24s %6.1f deg" $state $margin]
    lappend margins $margin
}
puts [format "pm_deg = %.2f" [measure::least $margins]]
