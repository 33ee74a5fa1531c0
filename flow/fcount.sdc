# Counter constraints

current_design fcount

# Bench clock, 10 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Code and VALID, read on the next bench clock edge
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Asynchronous inputs
# OSC enters a two-register synchroniser. EN, TEST and RST_N clear their
# synchronisers at once and are released through them. No clock launches
# these pins, so they get a delay bound of one period and no hold check.
set async_inputs [get_ports {osc en test rst_n}]
set_max_delay 100 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
