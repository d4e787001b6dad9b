# Screen counter constraints

current_design xosc_counter

# Clocks
# CLK is timed at 50 MHz, above the crystal's third overtone (47.7 MHz), so that a clock
# at that harmonic is still counted correctly and fails the band.
set ref_period 100.0
set clk_period 20.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name xosc_clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [all_clocks]

# Crossings
# The clocks are asynchronous, but clock groups would also drop the bound on the Gray bus, so
# each direction is written out. The clear into the CLK domain is released through its own
# synchroniser. The Gray count must reach the first stage within one CLK period.
set_false_path -from [get_clocks ref_clk] -to [get_clocks xosc_clk]
set_max_delay -ignore_clock_latency -from [get_clocks xosc_clk] -to [get_pins gray_meta*/D] $clk_period
set_false_path -hold -from [get_clocks xosc_clk] -to [get_pins gray_meta*/D]

# Ports on the reference clock
set_input_delay [expr {0.2 * $ref_period}] -clock ref_clk [get_ports {rst_n start}]
set_output_delay [expr {0.2 * $ref_period}] -clock ref_clk [get_ports {busy done pass count[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {rst_n start}]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
