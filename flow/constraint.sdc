# Sequencer timing: clk_ref at 31.25 MHz, with both edges in use
current_design skavo_seq

set period 32.0
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty 0.25 [get_clocks clk_ref]

# trigger passes a two-flop synchronizer, and pd and rst_n a reset synchronizer, so none of them is
# timed against clk_ref
set_false_path -from [get_ports {trigger pd rst_n}]

# The outputs drive kit buffers at the core's edge within a fifth of a period.
set_output_delay [expr {0.2 * $period}] -clock clk_ref [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
