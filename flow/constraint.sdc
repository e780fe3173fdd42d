# mixer_control timing, 20 MHz system clock

current_design mixer_control

set clock_period 50.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port environment
set inputs [list [get_ports cal_en] [get_ports cmp] [get_ports rst_n]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Input budgets
# cmp comes from the comparator's latch a few ns after the edge that clocks it.
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# Output budgets
# The DACs and the RF switch have the rest of the settle cycle.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# cmp_en gates CMP_CLK outside the block, so it may only move after the falling edge.
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports cmp_en]
