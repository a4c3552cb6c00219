current_design sinc3

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# bs settles within about 30 ns of the rising edge
set_input_delay -clock clk -max 100 [get_ports {bs en}]
set_input_delay -clock clk -min 0 [get_ports {bs en}]
set_input_transition 0.5 [all_inputs]

# en is asynchronous and reaches only the clears of the reset synchroniser, whose second stage
# resolves its release
set_false_path -from [get_ports en]

set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
