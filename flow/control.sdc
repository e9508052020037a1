create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# start comes from a flop of the sensor chip on the same clock
set_input_delay -clock clk -max 4.0 [get_ports start]
set_input_delay -clock clk -min 0.5 [get_ports start]

# pulse leaves the macro's clock entry and its pulse register up to 3 ns after the edge;
# the control takes it on the falling edge
set_input_delay -clock clk -max 3.0 [get_ports pulse]
set_input_delay -clock clk -min 0.3 [get_ports pulse]

# reset_n is released through the two-flop synchroniser
set_input_delay -clock clk 0.0 [get_ports reset_n]
set_false_path -from [get_ports reset_n]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {start pulse reset_n}]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
