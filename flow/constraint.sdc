current_design ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en}]
# run and ready drive the analog part's reset switches
set_load 0.05 [get_ports {run ready}]

# en is asynchronous: it clears every register and its release reaches the counters through
# the synchroniser; the bound keeps the clear's tree inside a tenth of a period
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

set_output_delay -max 20.0 -clock clk [get_ports {run ready}]
set_output_delay -min 0.0 -clock clk [get_ports {run ready}]
