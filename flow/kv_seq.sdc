# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# the benches' CLK has 1 ns edges
set_input_transition 1.0 [get_ports clk]

# INPUTS
# Every other input (en, zc, the clock-loss flag) is asynchronous and is synchronised or clears flops at once, so
# the delay is a budget, not a relation to clk. A fifth of the period covers the wire across the
# macro from the pin or from kv_drv's comparator; the minimum of 0 is an edge right at the clock,
# for which the flow pads hold.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs

# OUTPUTS
# The analog blocks take their enables unclocked and step once per cycle, so each output must
# settle within a fifth of the period at the far end of its wire (about 50 fF with the gates).
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
