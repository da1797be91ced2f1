# Trim controller at the 20 MHz stretch clock, its fastest use
current_design trim_ctrl

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation, cells and nets, clock and data
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs
# cmp_out changes when the comparator decides, early in a ph1 strobe, and ph1 lies within about CLK's high half,
# so it is settled half a period after the rising edge. The fuses, start and rst_n are quasi-static and get a
# fifth of the period, which leaves the fuse-to-code multiplexer room between its input and output budgets.
set static_ports [get_ports {rst_n start fuse_valid fuse_code[*]}]
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports cmp_out]
set_input_delay -clock clk -max [expr {0.2 * $period}] $static_ports
set_input_delay -clock clk -min 0.0 [get_ports cmp_out]
set_input_delay -clock clk -min 0.0 $static_ports

# Outputs
# The comparator is strobed while ph1 and cmp_clk are both high, so every output must settle within 20 ns of the
# rising edge, which leaves the comparator 5 ns of ph1 to decide.
set_output_delay -clock clk -max [expr {$period - 20.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
