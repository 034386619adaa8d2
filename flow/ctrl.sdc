# ==============================================================================
# ctrl.sdc        ctrl timing at the 4.096 MHz counter clock
# ==============================================================================

current_design ctrl

set period 244.14

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk_c -period $period [get_ports clk_c]
# Skew comes from the propagated tree; the uncertainty covers the bench clock's
# jitter, so hold gets only a small part of it to avoid needless delay cells.
set_clock_uncertainty -setup 0.5 [get_clocks clk_c]
set_clock_uncertainty -hold  0.1 [get_clocks clk_c]
set_input_transition  2.0 [get_ports clk_c]

# Both corners carry the 5% on-chip variation: late paths slower, early faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_transition 2.0 [get_ports {clk_s comp}]

# The comparator latches on CLK_C falling edges and is read at the next rising
# edge, so its output is timed from the falling edge with 60 ns for regeneration.
set_input_delay -clock clk_c -clock_fall -max 60.0 [get_ports comp]
set_input_delay -clock clk_c -clock_fall -min  0.0 [get_ports comp]

# CLK_S edges lie on CLK_C falling edges and only reach the two synchroniser
# flip-flops, so CLK_S is timed as data from the falling edge.
set_input_delay -clock clk_c -clock_fall -max 10.0 [get_ports clk_s]
set_input_delay -clock clk_c -clock_fall -min  0.0 [get_ports clk_s]

# rst (PD or not bias.ok) has no relation to CLK_C in either direction, so its
# paths are cut and only the reset network's transition is checked.
set_false_path -from [get_ports rst]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Outputs drive the analog switch drivers and the IP pins, and each must settle
# within 20 ns of the CLK_C edge that launches it. Registers on both edges feed
# them, so the budget is set against both edges.
set output_budget 20.0
set_load 0.02 [all_outputs]
set_output_delay -clock clk_c -max [expr {$period / 2 - $output_budget}] [all_outputs]
set_output_delay -clock clk_c -max [expr {$period / 2 - $output_budget}] -clock_fall -add_delay [all_outputs]
set_output_delay -clock clk_c -min 0.0 [all_outputs]
set_output_delay -clock clk_c -min 0.0 -clock_fall -add_delay [all_outputs]
