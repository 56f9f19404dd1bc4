# ----------------------------------------------------------------------------
# constraint.sdc: 1 MHz tester clock of the sequencer
# ----------------------------------------------------------------------------
current_design onarx_sequencer

# ---------------------------------------------------------------- clock
set clk_period 1000.0
set io_share   0.2

create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------- ports
set_input_delay  [expr {$clk_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- margin
set_timing_derate -early 0.95
set_timing_derate -late  1.05
