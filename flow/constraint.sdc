current_design nssar_ctrl

# CLOCK
# 16 MHz. The setup uncertainty, 2 % of the period, covers the clock's tolerance.
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 1.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICS
set data_inputs [get_ports {cmp_out rst_n clock_lost}]
set data_outputs [get_ports {track sample_top dac_pa[*] dac_pb[*] dac_na[*] dac_nb[*] amp_en share res_rst
                             int_clr bias_en bias_hold lost_clear code[*] code_valid}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# COMPARATOR
# The comparator decides within 15 ns of the rising edge at its own cmp_clk
# pin, and its latch holds the answer until the next decision.
set_input_delay -max 15 -clock clk -reference_pin [get_ports cmp_clk] [get_ports cmp_out]
set_input_delay -min 0 -clock clk -reference_pin [get_ports cmp_clk] [get_ports cmp_out]

# ASYNCHRONOUS INPUTS
# The host's reset and the clock-loss trip arrive at any time, and clock_lost
# passes a two-flop synchroniser. Both are held to a wiring bound only.
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n clock_lost}]
set_false_path -hold -from [get_ports {rst_n clock_lost}]

# OUTPUTS
# Outputs change on both edges and must settle within 5 ns of the edge that
# launched them, so that the DAC keeps 25 ns of its half period to settle.
# cmp_clk is the gated clock itself and gets no output delay.
set_output_delay -max 26.25 -clock clk $data_outputs
set_output_delay -max 26.25 -clock clk -clock_fall -add_delay $data_outputs
set_output_delay -min 0 -clock clk -add_delay $data_outputs
set_output_delay -min 0 -clock clk -clock_fall -add_delay $data_outputs
