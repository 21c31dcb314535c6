# cal_sar constraints

current_design cal_sar

# Define the 2 MHz calibration clock
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n gain}]

# Time the comparator decision from the falling edge
# The SR latch takes each decision when CLK falls and holds it until the next fall, and the next
# rising edge samples it. The slowest decision in the crossings record took 10.5 ns, so 20 ns
# after the falling edge is allowed.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# Leave the asynchronous inputs to their synchronisers
# rst_n may rise at any instant and only clears the two flops of the reset synchroniser, and gain
# only reaches the first flop of its own. Neither path is timed. The synchroniser's output releases
# every other flop just after a rising edge, and that release is timed as recovery and removal.
# Nothing in the flow rates the metastability of the synchronisers' first flops, because the kit's
# Liberty has no resolution time for them.
set_false_path -from [get_ports {rst_n gain}]

# Settle every output within 20 ns of the rising edge
# The DAC and the sensed drop then keep more than 200 ns of the high phase before the strobe.
set_output_delay -clock clk -max [expr {$clk_period - 20.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Load the outputs (pF)
# CODE5 drives the gate of the largest DAC switch (64 um by 0.5 um, thick oxide) and its wire.
set_load 0.2 [get_ports {code[*]}]
set_load 0.02 [get_ports {en gain_held}]
set_load 0.01 [get_ports {done fault}]
