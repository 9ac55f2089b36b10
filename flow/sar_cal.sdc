# sar_cal constraints

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Time cmp from the latch, which fires on a rising clk edge
set_input_delay -clock clk -max 2.0 [get_ports cmp]
set_input_delay -clock clk -min 0.2 [get_ports cmp]

# Leave the DAC drivers, the clock gate and cal_done a fifth of the period
# cmp_en is launched on the falling edge, so it has only half a period
# before this.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Bound the reset release
# rst_n only clears the two-stage reset synchroniser, whose release is
# asynchronous, so its recovery check is replaced by a 5 ns bound and its
# removal check is dropped.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# Derate cells and nets by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05
