package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [makeDirectory logic_scratch]

# copy of the sequencer, the model and the benches, with a patch applied
proc project_copy {name {patch {}}} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir [file join $copy benches] [file join $copy tests] [file join $copy run]
    file copy [file join $::root rtl] [file join $::root model] $copy
    file copy [file join $::root tests logic] [file join $copy tests]
    file copy [file join $::root benches logic.tcl] [file join $copy benches]
    if {$patch ne ""} {
        exec patch -s -d $copy -p1 -i [file join $::root tests faults $patch]
    }
    return $copy
}

proc run_logic {copy} {
    set ::env(SIGNOFF_DIR) [file join $copy run]
    set here [pwd]
    cd $copy
    set status [catch {exec tclsh benches/logic.tcl 2>@1} output]
    cd $here
    if {$status} {
        return "fails $output"
    }
    return $output
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return $value
}

proc held_failures {output} {
    regexp -all -line {^fail at .*held output} $output
}

proc replace_in {path pattern replacement} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all -line $pattern $text $replacement text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# units scaled in the model's parameters
proc scaled_units {copy scale} {
    set path [file join $copy model nominal.params]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open $path w]
    foreach line $lines {
        if {[regexp {^(cap_code_\d+) (\S+)$} $line -> name value]} {
            set line "$name [expr {$value * $scale}]"
        }
        puts $handle $line
    }
    close $handle
}

test logic-1 {the sequencer passes every bench} {
    set output [run_logic [project_copy clean]]
    list [figure $output failures] [figure $output unknowns] [held_failures $output]
} {0 0 0}

test logic-2 {rst_s released before rst_i fails} {
    set output [run_logic [project_copy early_stage rst_s_before_rst_i.patch]]
    expr {[figure $output failures] > 0}
} 1

test logic-3 {a 2x request run at 4x fails on the held output} {
    set output [run_logic [project_copy doubled logic_gain_doubled.patch]]
    list [expr {[figure $output failures] > 0}] [expr {[held_failures $output] > 0}]
} {1 1}

test logic-4 {a code loaded one high fails on the held output} {
    set output [run_logic [project_copy off_by_one logic_code_off_by_one.patch]]
    list [expr {[figure $output failures] > 0}] [expr {[held_failures $output] > 0}]
} {1 1}

test logic-5 {the old code with the new gain fails on the held output} {
    set output [run_logic [project_copy mixed logic_mixed_setting.patch]]
    list [expr {[figure $output failures] > 0}] [expr {[held_failures $output] > 0}]
} {1 1}

test logic-6 {a window one cycle short fails on the held output} {
    set output [run_logic [project_copy short logic_window_short.patch]]
    list [expr {[figure $output failures] > 0}] [expr {[held_failures $output] > 0}]
} {1 1}

test logic-7 {a word taken without the stability check fails} {
    set output [run_logic [project_copy unfiltered logic_unfiltered_select.patch]]
    expr {[figure $output failures] > 0}
} 1

test logic-8 {units 0.5 % large fail every lit read, 0.05 % pass} {
    set large [project_copy large]
    scaled_units $large 1.005
    set small [project_copy small]
    scaled_units $small 1.0005
    set large_output [run_logic $large]
    set small_output [run_logic $small]
    list [expr {[held_failures $large_output] > 400}] [figure $small_output failures]
} {1 0}

test logic-9 {a missing model fails} -body {
    set copy [project_copy no_model]
    file delete [file join $copy model channel_model.sv]
    run_logic $copy
} -match glob -result {fails *missing model/channel_model.sv*}

test logic-10 {a missing parameter file fails} -body {
    set copy [project_copy no_params]
    file delete [file join $copy model nominal.params]
    run_logic $copy
} -match glob -result {fails *missing model/nominal.params*}

test logic-11 {a garbled parameter file fails} -body {
    set copy [project_copy garbled_params]
    replace_in [file join $copy model nominal.params] {^vref 0.45$} {vref 0.45 V}
    run_logic $copy
} -match glob -result {fails *}

test logic-12 {a bench that does not compile fails} -body {
    set copy [project_copy broken]
    replace_in [file join $copy tests logic channel_tb.sv] {^endmodule$} {}
    run_logic $copy
} -match glob -result {fails *channel_tb does not compile*}

test logic-13 {a bench without its figure line fails} -body {
    set copy [project_copy silent]
    replace_in [file join $copy tests logic channel_tb.sv] {\$display\("failures = %0d", failures\);} {}
    run_logic $copy
} -match glob -result {fails *channel_tb printed 0 'failures = N' lines*}

test logic-14 {a model stuck at vref fails every lit read} {
    set copy [project_copy stuck]
    replace_in [file join $copy model nominal.params] {^driver_gain 1$} {driver_gain 0}
    set output [run_logic $copy]
    expr {[held_failures $output] > 400}
} 1

cleanupTests
