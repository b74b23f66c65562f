current_design trim_decoder

# VIRTUAL CLOCK
# The decoder is combinational, and its inputs come from registers in the receiver's
# digital domain, taken here to run at 80 MHz (four times the 20 MHz 802.11a sample
# rate). The codes are static in use and only pd moves, so one cycle of that clock is
# a generous bound that still catches a broken netlist.
set clk_period 12.5
create_clock -name vclk -period $clk_period
set_clock_uncertainty 0.25 [get_clocks vclk]

# INPUTS AND OUTPUTS
# The launching registers and the wiring across the receiver take 30% of a cycle, and
# the tap drivers and the phase bank are given another 20% at the outputs.
set_input_delay [expr {0.3 * $clk_period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $clk_period}] -clock vclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]   ;# a tap driver gate and its wire

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
