# sequencer testbench and reset test in Icarus, figures as printed by each
set folder $env(SIGNOFF_DIR)
set rtl rtl/readout_ctrl.sv

foreach {bench figure} {readout_ctrl_tb failures reset_tb unknowns} {
    set image [file join $folder $bench.vvp]
    exec iverilog -g2012 -Wall -o $image $rtl tests/logic/$bench.sv 2>@1
    set output [exec vvp -n $image]
    puts $output
    if {![regexp -line "^$figure = (\\d+)\$" $output -> count]} {
        puts stderr "$bench printed no '$figure = N' line"
        exit 1
    }
}
