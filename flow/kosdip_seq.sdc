# clocks
create_clock -name clk -period 1000 [get_ports clk]

# strobe clocks only the pulse catcher, whose D is tied high, so it is a clock of its own,
# asynchronous to clk. Its edge comes at any phase of clk, and the synchroniser after the
# catcher takes the metastability. Every path to or from it is a crossing bounded below, so
# its period sets only the pulse-width check.
create_clock -name strobe -period 1000 [get_ports strobe]

set_clock_uncertainty 0.1 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets, a fifth of the period on inputs and outputs
set data_inputs [get_ports {rst_n hold flag settle[*]}]
set_input_delay -clock clk -max 200 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# crossings between strobe and clk
# The catcher's output into the first synchroniser stage, and busy or the synchronised reset
# releasing the catcher's clear, are bounded to 10 ns of data path and get no hold or removal
# check, because neither clock has a fixed phase to the other.
set_max_delay -ignore_clock_latency -from [get_clocks strobe] -to [get_clocks clk] 10
set_false_path -hold -from [get_clocks strobe] -to [get_clocks clk]
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks strobe] 10
set_false_path -hold -from [get_clocks clk] -to [get_clocks strobe]
