current_design readout_ctrl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pad-side inputs
# The pins are driven by the microcontroller through the pad ring, so 30 ns of
# the period is left to that logic and the pad buffer. The minimum of 0 gives
# hold no credit for the pad path.
set pad_inputs [get_ports {rst_n csel[*] gsel[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $pad_inputs
set_input_delay -clock clk -max 30 $pad_inputs
set_input_delay -clock clk -min 0 $pad_inputs

# rst_n keeps its input delay, so that its release is timed as recovery and
# removal at both synchroniser flops; its assertion is asynchronous

# switch-driver outputs
# Each output feeds a kit buffer at the analog core over about 100 um of wire
# (20 fF). 20 ns covers that buffer chain, well inside the cycle that the
# switches are given.
set switch_outputs [get_ports {rst_i rst_s smp cs[*] gb gc valid}]
set_load 0.02 $switch_outputs
set_output_delay -clock clk -max 20 $switch_outputs
set_output_delay -clock clk -min 0 $switch_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
