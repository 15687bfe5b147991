set clk_period 20.0

current_design zapduo_ctrl

# sclk, 50 MHz
create_clock -name sclk -period $clk_period [get_ports sclk]
set_clock_uncertainty 0.1 [get_clocks sclk]

# 5 % ocv
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host edges, pin loads
set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]

# sdi: 5 ns setup, 3 ns hold
set_input_delay -clock sclk -max [expr {$clk_period - 5.0}] [get_ports sdi]
set_input_delay -clock sclk -min 3.0 [get_ports sdi]

# sen, rst_n: move while sclk low
set_input_delay -clock sclk -clock_fall -max [expr {$clk_period / 2.0 - 5.0}] [get_ports {sen rst_n}]
set_input_delay -clock sclk -clock_fall -min 2.0 [get_ports {sen rst_n}]

# sdo: fall to next rise
set_output_delay -clock sclk -max 4.0 [get_ports sdo]
set_output_delay -clock sclk -min -1.0 [get_ports sdo]

# a rise never moves sdo mid-frame
set_false_path -hold -rise_from [get_clocks sclk] -to [get_ports sdo]

# sen low gap, 25 ns before next rise
set_multicycle_path -setup 2 -from [get_ports {sen rst_n}] -to [get_ports sdo]
set_multicycle_path -hold 1 -from [get_ports {sen rst_n}] -to [get_ports sdo]

# levels to the analog pins
set_output_delay -clock sclk -max 0.0 [get_ports {se gs ctrl[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {se gs ctrl[*]}]
