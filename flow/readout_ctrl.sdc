# readout_ctrl timing
current_design readout_ctrl

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ignore the asynchronous inputs
# The requests enter two-flop synchronisers and rst_n is released through its own pair.
set_false_path -from [get_ports {gain_req[*] trim_req[*] rst_n}]

# Settle outputs within the hold phase
# The codes leave on the falling edge and must be steady by the next rising edge, when tracking starts.
set_output_delay 0 -clock clk [get_ports {gain0 gain1 trim0 trim1 trim2 trim3 boost}]
set_load 0.02 [get_ports {gain0 gain1 trim0 trim1 trim2 trim3 boost}]
