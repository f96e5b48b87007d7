# ----------------------------------------------------------------------------
# constraint.sdc : clock, ports and derates of antrate_dig
# ----------------------------------------------------------------------------
current_design antrate_dig

# ------------------------------------------------------------ clock
# fs2 = 1.024 MHz
set period 976.5625
create_clock -name clk2 -period $period [get_ports clk2]
set_clock_uncertainty -setup 0.5 [get_clocks clk2]
set_clock_uncertainty -hold  0.1 [get_clocks clk2]

# ------------------------------------------------------------ ports
# Ports are taken by wildcard so that new pins of the logic are constrained
# too. v1 and v2 leave the comparator latches after the rising edge of clk2
# and are sampled on its falling edge. g_load, g_load_en and rst_n are
# static or synchronised, and get the same budget.
set inputs  [delete_from_list [all_inputs] [get_ports clk2]]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay  -clock clk2 -max [expr {0.10 * $period}] $inputs
set_input_delay  -clock clk2 -min 2.0 $inputs

set_load 0.02 $outputs
set_output_delay -clock clk2 -max [expr {0.20 * $period}] $outputs
set_output_delay -clock clk2 -min 0.0 $outputs

# ------------------------------------------------------------ derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
