# sequencer benches in Icarus: failures summed over the frame table bench
# and the bench around the channel model, unknowns from the reset test
set folder $env(SIGNOFF_DIR)
set rtl rtl/readout_ctrl.sv
set model model/channel_model.sv
set params model/nominal.params

foreach path [list $rtl $model $params tests/logic/readout_ctrl_tb.sv tests/logic/channel_tb.sv tests/logic/reset_tb.sv tests/logic/frame_table.svh] {
    if {![file isfile $path]} {
        puts stderr "missing $path"
        exit 1
    }
}

# output of one bench with its figure line taken out, and the figure
proc run_bench {bench sources figure args} {
    set image [file join $::folder $bench.vvp]
    if {[catch {exec iverilog -g2012 -Wall -I tests/logic -o $image {*}$sources tests/logic/$bench.sv 2>@1} message]} {
        puts stderr "$bench does not compile:\n$message"
        exit 1
    }
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        puts stderr "$bench stopped:\n$output"
        exit 1
    }
    set lines [regexp -all -inline -line "^$figure = \\d+\$" $output]
    if {[llength $lines] != 1} {
        puts stderr "$output\n$bench printed [llength $lines] '$figure = N' lines, not one"
        exit 1
    }
    regexp "= (\\d+)" [lindex $lines 0] -> count
    regsub -all -line "^$figure = \\d+\\n?" $output "" output
    return [list [string trimright $output] $count]
}

set failures 0
foreach {bench sources} [list readout_ctrl_tb [list $rtl] channel_tb [list $rtl $model]] {
    lassign [run_bench $bench $sources failures +params=$params] output count
    puts $output
    puts "$bench: $count failures"
    incr failures $count
}
puts "failures = $failures"

lassign [run_bench reset_tb [list $rtl] unknowns] output count
puts $output
puts "unknowns = $count"
