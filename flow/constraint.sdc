current_design wake_seq

# CLOCK
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# The outputs drive the level shifters of the bias bank.
set_input_delay 5.0 -clock clk [get_ports pd]
set_output_delay 5.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# PD is asynchronous to the clock. Its release is synchronised by pd_released
# and bias_en, and the clock gate's latch closes only on the low clock phase.
set_false_path -from [get_ports pd]

# DERATE
# Applied at both Liberty corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
