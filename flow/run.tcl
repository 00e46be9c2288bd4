namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# worst of the per-corner lines that flow/corner_slack.tcl writes
proc flow::corner_slack {path corners} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set seen {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) (setup|hold) (-?[0-9]+(?:\.[0-9]+)?)$} [string trim $line] -> corner check value]} {
            error "$path: unparsed line '$line'"
        }
        if {[dict exists $seen $corner $check]} {
            error "$path: $corner $check given twice"
        }
        dict set seen $corner $check $value
    }
    set worst {}
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $seen $corner $check]} {
                error "$path: no $check slack at corner $corner"
            }
            set value [dict get $seen $corner $check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# the detailed router's own report, empty when clean
proc flow::drc_count {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set count [regexp -all -line {^violation type: } $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "$path: text but no 'violation type:' entry"
    }
    return $count
}

# a metric may be written more than once in a stage; the last one stands
proc flow::last_metric {path key} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline -line "^\\s*\"[string map {. \\.} $key]\": (\\S+?),?\$" $text]
    if {$values eq ""} {
        error "$path: no metric $key"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        error "$path: $key is '$value'"
    }
    return $value
}

# total overflow in the last congestion table of the global route log
proc flow::overflow {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set start [string last {GRT-0096} $text]
    if {$start < 0} {
        error "$path: no final congestion report"
    }
    set table [string range $text $start end]
    if {![regexp -line {^Total\s+\d+\s+\d+\s+[0-9.]+%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$} $table -> horizontal vertical total]} {
        error "$path: no total line in the congestion report"
    }
    return $total
}

proc flow::run {work} {
    variable root
    set orfs [file join $work orfs]
    file delete -force $orfs
    file mkdir $orfs

    # abc hangs under a long TMPDIR
    set ::env(TMPDIR) /tmp
    # the flow's makefile is not safe in parallel, so its make must not join
    # the jobs and keep-going flags of a make that called signoff
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set log [file join $orfs make.log]
    set status [catch {
        exec make -C $orfs -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$orfs >& $log
    }]
    if {$status} {
        set handle [open $log r]
        set lines [split [read $handle] \n]
        close $handle
        puts stderr [join [lrange $lines end-40 end] \n]
        error "the flow stopped, see $log"
    }

    set reports [file join $orfs reports sky130hd readout_ctrl base]
    set logs [file join $orfs logs sky130hd readout_ctrl base]
    set slack [corner_slack [file join $reports 6_corner_slack.rpt] {slow fast}]
    set drc [drc_count [file join $reports 5_route_drc.rpt]]
    set antenna [last_metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__nets]
    set overflow [overflow [file join $logs 5_1_grt.log]]

    puts "routed drc $drc, antenna nets $antenna, global route overflow $overflow"
    puts "setup_slack_ns = [dict get $slack setup]"
    puts "hold_slack_ns = [dict get $slack hold]"
    puts "violations = [expr {$drc + $antenna + $overflow}]"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work build/flow
    }
    if {[catch {flow::run [file normalize $work]} message]} {
        puts stderr $message
        exit 1
    }
}
