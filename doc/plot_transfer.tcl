# draws doc/transfer.png from the inl bench's ramps at one corner:
#   tclsh doc/plot_transfer.tcl build/signoff/readout.sim.inl/spec/inl/tt tt
source [file join [file dirname [info script]] chart.tcl]
source [file join [file dirname [info script]] .. benches lib measure.tcl]

lassign $argv folder corner
set span 0.8

# input charge from the start of the fit, output, and the residual of the
# least-squares line over the first 0.8 V, as the inl bench fits it
proc ramp {file start current} {
    set charges {}
    set outputs {}
    foreach row [measure::read_table $file 2] {
        lassign $row time output
        if {$time < $start || $time > 25e-6} continue
        if {[llength $outputs] && $output - [lindex $outputs 0] > $::span} break
        lappend charges [expr {$current * ($time - $start) * 1e15}]
        lappend outputs $output
    }
    set n [llength $charges]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $charges y $outputs {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set residuals {}
    foreach x $charges y $outputs {
        lappend residuals [expr {100.0 * ($y - $offset - $slope * $x) / $::span}]
    }
    return [list $charges $outputs $residuals]
}

lassign [ramp [file join $folder inl_out.dat] 2.0e-6 10e-9] q1 v1 r1
lassign [ramp [file join $folder inl4_out.dat] 3.0e-6 2.75e-9] q4 v4 r4
set figures [chart::figures [file join $folder post.log]]

chart::begin 900 420
set transfer [chart::panel 80 40 430 320 0 200 0.4 1.4 \
    "driver output at $corner, 0.25 pF" "input charge from the fit start (fC)" "OUT (V)" {0 50 100 150 200} {0.4 0.6 0.8 1 1.2 1.4}]
chart::line $transfer $q1 $v1 #2471a3
chart::line $transfer [lmap q $q4 {expr {4 * $q}}] $v4 #c0392b
chart::key 100 70 [list "1x, 10 nA" #2471a3 "4x, 2.75 nA (charge times 4)" #c0392b]

set residual [chart::panel 530 40 870 320 0 0.8 -0.03 0.03 \
    "residual from the fitted line (%FS of 0.8 V)" "output swing (V)" "%FS" {0 0.2 0.4 0.6 0.8} {-0.03 -0.02 -0.01 0 0.01 0.02 0.03}]
chart::line $residual [lmap v $v1 {expr {$v - [lindex $v1 0]}}] $r1 #2471a3
chart::line $residual [lmap v $v4 {expr {$v - [lindex $v4 0]}}] $r4 #c0392b
chart::text 530 372 [format "inl %.4f %%FS at 1x, %.4f %%FS at 4x; limit 0.2 %%FS at 1x" \
    [dict get $figures inl_pct] [dict get $figures inl_4x_pct]] 11
chart::write [file join [file dirname [info script]] transfer.png] "doc/plot_transfer.tcl from the inl bench at $corner"
