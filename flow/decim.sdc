# ==============================================================================
# decim.sdc       decim timing at the 4.096 MHz counter clock
# ==============================================================================

current_design decim

set period 244.14

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk_c -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk_c]
set_clock_uncertainty -hold  0.1 [get_clocks clk_c]
set_input_transition  2.0 [get_ports clk]

# Both corners carry the 5% on-chip variation: late paths slower, early faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# code, DRDY and VALID come from ctrl's rising-edge registers, which settle
# within 20 ns of the edge.
set_input_delay -clock clk_c -max 20.0 [get_ports {code[*] drdy valid}]
set_input_delay -clock clk_c -min  0.0 [get_ports {code[*] drdy valid}]

# rate is synchronised inside and rst is asynchronous, so both are cut.
set_false_path -from [get_ports {rate[*] rst}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The words pass the isolation gates to the core, which reads them on the
# next CLK_C rising edge; 40 ns is left for the gates, the wires and setup.
set_load 0.02 [all_outputs]
set_output_delay -clock clk_c -max 40.0 [all_outputs]
set_output_delay -clock clk_c -min  0.0 [all_outputs]
