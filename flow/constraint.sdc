# ------------------------------------------------------------------
# constraint.sdc  calla_ctrl clock, port budgets and derates
# ------------------------------------------------------------------

current_design calla_ctrl

# ---------------------------------------------------------------- clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# ---------------------------------------------------------------- ports
set budget [expr {0.25 * $period}]
set_input_delay  $budget -clock clk [all_inputs -no_clocks]
set_output_delay $budget -clock clk [all_outputs]

# rst_n is asynchronous to clk and is released only through the two-flop synchroniser.
set_false_path -from [get_ports rst_n]

set_input_transition 0.5 [all_inputs]
set_load 0.05 [all_outputs]

# ---------------------------------------------------------------- derates
set_timing_derate -late  1.05
set_timing_derate -early 0.95
