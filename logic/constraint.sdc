current_design spread

set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk ready spread}]
set_load 0.01 [get_ports legs*]

# ready moves only at a clk fall, half a period before the next rise
set_input_delay 0 -clock clk -clock_fall [get_ports ready]

# spread is asynchronous and meets the synchroniser alone, so its wire is only bounded
set_input_delay 0 -clock clk [get_ports spread]
set_max_delay 10 -ignore_clock_latency -from [get_ports spread]
set_false_path -hold -from [get_ports spread]

# the legs drive the DAC's steering switches, with no clock beyond
set_output_delay 0 -clock clk [get_ports legs*]
