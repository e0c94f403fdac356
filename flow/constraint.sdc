# Calibration logic constraints

current_design narif_cal

# define the 1 MHz calibration clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# set port drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# give the comparator half a period after the strobe
set analog_share 500
set_input_delay -clock clk -max $analog_share [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# leave half a period to the switches and the DAC
set_output_delay -clock clk -max $analog_share [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# The power-on reset and wake come with no relation to clk. Their paths get a bound of 20 ns
# and no hold check. OpenSTA counts the output delay of bias_en inside the bound from wake.
set_max_delay 20 -from [get_ports rst_n]
set_max_delay [expr {20 + $analog_share}] -from [get_ports wake] -to [get_ports bias_en]
set_false_path -hold -from [get_ports {rst_n wake}]
