current_design rontemp_cal

# CLOCK
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# bit_in comes from the comparator's retiming flip-flop through the down shifter, and
# every control output is taken by a flip-flop of the vdd domain on the next rising
# edge behind an up shifter. Each side of the shifters gets 40 % of the period.
set data_inputs [get_ports bit_in]
set data_outputs [all_outputs]
set_input_delay -clock clk -max [expr 0.4 * $clk_period] $data_inputs
set_input_delay -clock clk -min 0 $data_inputs
set_output_delay -clock clk -max [expr 0.4 * $clk_period] $data_outputs
set_output_delay -clock clk -min 0 $data_outputs

# ASYNCHRONOUS RESET
# rst_n has no timing relation to clk and only feeds the reset synchroniser. Its wire
# keeps a bound of a tenth of the period, and the removal check is dropped.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay [expr 0.1 * $clk_period] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
