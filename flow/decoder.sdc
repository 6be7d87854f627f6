current_design decoder

# update clock, 1 mhz
create_clock -name clk -period 1000 [get_ports clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# code and rst_n change on the falling edge and settle within a quarter period
set_input_delay -clock clk -clock_fall -max 250 $inputs
set_input_delay -clock clk -clock_fall -min 0 $inputs

# the settling budget gives logic and legs 15 ns, so the register must reach the legs within 10 ns of the rising edge
set_output_delay -clock clk -max 990 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# pre-driver gate of about 10 ff and up to 200 um of route to its leg driver
set_load 0.05 [all_outputs]

# 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd is asynchronous and holds every line low while the dac sleeps, so its paths are not timed
set_false_path -from [get_ports pd]
