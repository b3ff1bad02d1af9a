# serlume_logic_core constraints
current_design serlume_logic_core

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs  [get_ports {RST_N START TRIM_MODE LONG GAIN[*] CMP}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# outputs: the column's, rampgen's and gaindrv's logic pins plus wire (estimated)
set_load 0.010 [all_outputs]

# Port budgets from the mean clock arrival at the registers (before the tree: -clock clk).
# CMP, START and RST_N are asynchronous and each enters a 2-flop synchroniser; TRIM_MODE, LONG
# and GAIN are static configuration. All are held to a 2 ns budget anyway, so they stay timed.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
