# spurt_ctrl constraints

current_design spurt_ctrl

# Count clock, 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port budgets as fractions of the period
set input_max_fraction 0.3
set input_min_fraction 0.05
set output_max_fraction 0.3
set output_min_fraction 0.0

set register_inputs [get_ports {rst_n rng[*] c_er[*] chan_en[*] restart sleep_mode scan_request power_down}]
set sense_input [get_ports csen]
set outputs [all_outputs]

# Drive and load of the level shifters and the SoC registers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $register_inputs $sense_input]
set_load 0.01 $outputs

# Time the register inputs and every output against clk
set_input_delay -clock clk -max [expr {$input_max_fraction * $clk_period}] $register_inputs
set_input_delay -clock clk -min [expr {$input_min_fraction * $clk_period}] $register_inputs
set_output_delay -clock clk -max [expr {$output_max_fraction * $clk_period}] $outputs
set_output_delay -clock clk -min [expr {$output_min_fraction * $clk_period}] $outputs

# The comparator's csen edge comes at any time into a two-register synchroniser.
# Its delay to the first register is bounded to half a period, and it has no hold check.
set_input_delay -clock clk 0.0 $sense_input
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from $sense_input
set_false_path -hold -from $sense_input
