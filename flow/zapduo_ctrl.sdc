# zapduo_ctrl: timing constraints (ns and pF, the units of the kit's Liberty).  They state the
# timing contract in the header of rtl/zapduo_ctrl.sv: SPI mode 0, SCLK up to 50 MHz.
set clk_period 20.0

current_design zapduo_ctrl

create_clock -name sclk -period $clk_period [get_ports sclk]
set_clock_uncertainty 0.1 [get_clocks sclk]

# 5 % on-chip variation on every delay, on top of the slow and fast Liberty corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The host's pins reach the block with 100 ps edges; the outputs drive 20 fF (SDO's pad buffer,
# and the IP's SE switch driver for se).
set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]

# SDI is sampled on SCLK rise: stable from 5 ns before each rise to 3 ns after it, i.e. it may
# change from 3 ns after a rise until 5 ns before the next.
set_input_delay -clock sclk -max [expr {$clk_period - 5.0}] [get_ports sdi]
set_input_delay -clock sclk -min 3.0 [get_ports sdi]

# SEN and rst_n change only while SCLK is low: at least 2 ns after a fall and at least 5 ns before
# the next rise.  Both act asynchronously (rst_n clears every register; SEN low clears the bit
# count and the read-back shifter through rst_n & sen), so they are timed against the fall:
# recovery and removal at the registers of both edges, and the paths through the clear into
# ctrl (SCLK rise) and into SDO.
set_input_delay -clock sclk -clock_fall -max [expr {$clk_period / 2.0 - 5.0}] [get_ports {sen rst_n}]
set_input_delay -clock sclk -clock_fall -min 2.0 [get_ports {sen rst_n}]

# SDO changes after SCLK fall (launched by the fall registers) and the host samples it at the
# next rise, with 4 ns of setup (its input and the board) and 1 ns of hold: the fall-to-rise
# half period is the budget.
set_output_delay -clock sclk -max 4.0 [get_ports sdo]
set_output_delay -clock sclk -min -1.0 [get_ports sdo]

# ctrl changes only at the eighth rise, when the read-back shifter already drives SDO (the first
# fall of the frame has selected it), so a rise never moves SDO: paths launched by the rising
# edge to SDO (ctrl[7] through the SDO select) have no hold check; their setup stays checked.
set_false_path -hold -rise_from [get_clocks sclk] -to [get_ports sdo]

# SEN low (or rst_n low) switches SDO to ctrl[7] (or 0) through the registers' clear.  The host
# samples SDO next at the first rise of its next frame, which comes at least 25 ns after SEN falls
# (SEN stays low for at least 20 ns between frames, then rises at least 5 ns before that rise; a
# reset pulse lasts at least 20 ns too): two periods for setup, the hold check where it was.
set_multicycle_path -setup 2 -from [get_ports {sen rst_n}] -to [get_ports sdo]
set_multicycle_path -hold 1 -from [get_ports {sen rst_n}] -to [get_ports sdo]

# ctrl and se are levels for the analog blocks; they change at the eighth rise and must have
# settled by the next rise.
set_output_delay -clock sclk -max 0.0 [get_ports {se ctrl[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {se ctrl[*]}]
