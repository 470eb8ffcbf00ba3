current_design arcwake_trim

# TRIM_LD
# The host toggles TRIM_LD at 10 MHz at most, with equal high and low phases.
create_clock -name trim_ld -period 100 -waveform {0 50} [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks trim_ld]

# HOST INPUTS
# TRIM changes only while TRIM_LD is low, so it is timed from the falling edge. It moves no
# earlier than the fall and has settled by the middle of the low phase, which a serial host that
# shifts on the falling edge meets as well as a GPIO host. Hold is then checked against the rise
# that loaded the present code.
# RST_N is asynchronous. Its fall clears the register at once and no check times it. Its
# release comes while TRIM_LD is low, so it takes the same delays, which gives recovery
# against the next rise and removal against the last one.
set host_inputs [get_ports {trim[*] rst_n}]
set_input_delay -clock trim_ld -clock_fall -min 0 $host_inputs
set_input_delay -clock trim_ld -clock_fall -max 25 $host_inputs
set_input_transition 0.5 [all_inputs]

# LADDER OUTPUTS
# SEL only steers the ladder's switch tree, which settles in microseconds and samples nothing.
# A zero output delay asks SEL to reach the ladder within one load period, which keeps the
# outputs timed and sized without inventing a budget for a load that does not exist.
set_output_delay -clock trim_ld -max 0 [get_ports {sel[*]}]
set_output_delay -clock trim_ld -min 0 [get_ports {sel[*]}]
set_load 0.05 [get_ports {sel[*]}]  ;# SEL0's switch gates in the ladder, with margin

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
