package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow run.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

proc case {name} {
    file join $::root tests cases flow $name
}

test corner_slack-1 {routed figures give the worst of both corners} {
    flow::corner_slack [case slack_routed.rpt] {slow fast}
} {setup 68.0478 hold 0.1319}

test corner_slack-2 {slow corner worse on both checks} {
    flow::corner_slack [case slack_slow_worse.rpt] {slow fast}
} {setup 5.0000 hold 0.2000}

test corner_slack-3 {fast corner worse on both checks, negative} {
    flow::corner_slack [case slack_fast_worse.rpt] {slow fast}
} {setup -0.5000 hold -0.0200}

test corner_slack-4 {the order of the corners does not matter} {
    flow::corner_slack [case slack_fast_worse.rpt] {fast slow}
} {setup -0.5000 hold -0.0200}

test corner_slack-5 {a corner missing is refused} -body {
    flow::corner_slack [case slack_one_corner.rpt] {slow fast}
} -returnCodes error -match glob -result {*no setup slack at corner fast}

test corner_slack-6 {a check without a path is refused} -body {
    flow::corner_slack [case slack_no_path.rpt] {slow fast}
} -returnCodes error -match glob -result {*unparsed line 'slow hold none'}

test corner_slack-7 {a unit after the figure is refused} -body {
    flow::corner_slack [case slack_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {*unparsed line*}

test corner_slack-8 {a missing report is refused} -body {
    flow::corner_slack [case no_such.rpt] {slow fast}
} -returnCodes error -match glob -result {*no such file*}

test corner_slack-9 {an empty report is refused} -body {
    flow::corner_slack [case drc_clean.rpt] {slow fast}
} -returnCodes error -match glob -result {*no setup slack at corner slow}

test drc_count-1 {clean route} {
    flow::drc_count [case drc_clean.rpt]
} 0

test drc_count-2 {two markers} {
    flow::drc_count [case drc_two.rpt]
} 2

test drc_count-3 {text without markers is refused} -body {
    flow::drc_count [case drc_garbled.rpt]
} -returnCodes error -match glob -result {*no 'violation type:' entry}

test drc_count-4 {a missing report is refused} -body {
    flow::drc_count [case no_such.rpt]
} -returnCodes error -match glob -result {*no such file*}

test last_metric-1 {antenna nets repaired after the first check} {
    flow::last_metric [case route_fixed.json] detailedroute__antenna__violating__nets
} 0

test last_metric-2 {antenna nets left after repair} {
    flow::last_metric [case route_broken.json] detailedroute__antenna__violating__nets
} 2

test last_metric-3 {a key is matched whole} {
    flow::last_metric [case route_fixed.json] detailedroute__route__drc_errors
} 0

test last_metric-4 {a missing key is refused} -body {
    flow::last_metric [case route_broken.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*no metric detailedroute__route__drc_errors}

test last_metric-5 {a value that is no number is refused} -body {
    flow::last_metric [case route_garbled.json] detailedroute__antenna__violating__nets
} -returnCodes error -match glob -result {*is '"N/A"'}

test overflow-1 {clean route} {
    flow::overflow [case grt_clean.log]
} 0

test overflow-2 {the last table stands when it overflows} {
    flow::overflow [case grt_overflow.log]
} 12

test overflow-3 {the last table stands when it is clean} {
    flow::overflow [case grt_recovered.log]
} 0

test overflow-4 {a table cut short is refused} -body {
    flow::overflow [case grt_cut.log]
} -returnCodes error -match glob -result {*no total line*}

test overflow-5 {a log without the table is refused} -body {
    flow::overflow [case grt_no_table.log]
} -returnCodes error -match glob -result {*no final congestion report}

test run-1 {a flow that cannot start is an error} -setup {
    set saved $env(FLOW_HOME)
    set env(FLOW_HOME) [file join $root build tests nokit]
} -body {
    flow::run [makeDirectory flow_scratch]
} -cleanup {
    set env(FLOW_HOME) $saved
} -returnCodes error -match glob -result {the flow stopped*}

removeDirectory flow_scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
