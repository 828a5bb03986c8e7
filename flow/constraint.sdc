current_design tick_ctrl

# CLOCK
# 740 us is the period at 1.35 kHz, the fastest the timer may run at any corner.
create_clock -name clk_timer -period 740000 [get_ports clk_timer]

# ASYNCHRONOUS INPUTS
# rst_n and enable are asynchronous to clk_timer and enter through synchronisers.
set_false_path -from [get_ports {rst_n enable}]

# PORTS
# ready is synchronised again in the MCU and tick is a clock there, so neither has an output delay.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
