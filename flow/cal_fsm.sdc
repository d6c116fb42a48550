# Calibration logic constraints

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drive and load the ports like neighbouring logic
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# Firmware inputs come from registers on the same clock
set_input_delay -clock clk -max 0.8 [get_ports {start expect_low[*] expect_high[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {start expect_low[*] expect_high[*]}]

# D is valid 0.3 ns after the rising edge and is captured on the falling edge.
# The bound of 0.5 ns covers the delays that the logic bench sweeps.
set_input_delay -clock clk -max 0.5 [get_ports {adc_code[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {adc_code[*]}]

set_output_delay -clock clk -max 0.8 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is asserted asynchronously and released through two registers,
# so its path keeps a bound of one period and no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
