# ------------------------------------------------------------------------------
# constraint.sdc  --  sequencer clock, port budgets and derates
# ------------------------------------------------------------------------------

current_design lirreg_sequencer

# ---- clock --------------------------------------------------------------------
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- port budgets -------------------------------------------------------------
# en and power_good are asynchronous and enter through two-flop synchronisers.
# Their budget as clocked inputs only bounds the wire to the first flop.
set inputs  [get_ports {rst_n en power_good}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 1.0                   $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                   $outputs

# ---- derates ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
