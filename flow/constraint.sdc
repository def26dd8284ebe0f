# Timing of the areastrobe logic (asap7 units: ps and fF).
current_design areastrobe_logic

# clk_div4 is the line's clock divided by four: 500 MHz at the 2.0 GHz end of the range.
set clk_period 2000
create_clock -name clk_div4 -period $clk_period [get_ports clk_div4]
set_clock_uncertainty 20 [get_clocks clk_div4]

# Every path is judged with a 5 % derate: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The samplers' outputs, early, rail and cmp_q come from transistor blocks clocked by clk_div4 or by the
# line; the register interface and the outputs to the analog blocks take a fifth of the period each side.
set io_delay [expr $clk_period * 0.2]
set_input_delay $io_delay -clock clk_div4 [delete_from_list [all_inputs] [get_ports clk_div4]]
set_output_delay $io_delay -clock clk_div4 [all_outputs]
set_load 2.0 [all_outputs]
