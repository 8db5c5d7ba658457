current_design pll_top

# clocks
set clk_period 6.4
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# div_count is the frequency counter's own buffer of div_clk (DCO/32), running beside clk_ref at no fixed phase
create_clock -name div_clk -period $clk_period [get_ports div_count]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# electrical
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets against the mean register clock arrival, '-clock clk_ref' until the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]

# early comes from the detector's retiming flip-flop on the same reference edge, and the
# register port from the chip's controller in the clk_ref domain, which gets a third of the period
set detector_inputs [get_ports early]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$outside -max 1.0 $detector_inputs
set_input_delay {*}$outside -min 0.1 $detector_inputs
set_input_delay {*}$outside -max 2.0 $register_inputs
set_input_delay {*}$outside -min 0.1 $register_inputs

# the codes and div_rst drive kit buffers in front of the bank, the trims and div8, which take 1.0 ns of the cycle
set analog_outputs [get_ports {coarse[*] fine_t[*] fine_b[*] div_rst bias_en itail_trim[*] pd_trim[*]}]
set register_outputs [get_ports {reg_rdata[*] lock fail}]
set_output_delay {*}$outside -max 1.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
set_output_delay {*}$outside -max 2.0 $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# asynchronous inputs
# rst_n is released through the reset synchronizer, and st and tspc (div8's state and the tspc
# output) pass two-flop synchronizers. The snapshot reads them beside the Gray copies, so they
# are held to the same bound as the Gray bits.
set_max_delay 6.4 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {st[*] tspc}]
set_false_path -hold -from [get_ports {st[*] tspc}]

# div_clk to clk_ref
# The counter picks the Gray copy that last changed at least two Johnson states (1.6 ns) before
# the state it samples, so each copy must reach its synchronizer within 1.0 ns of its own clock
# pin, which leaves 0.6 ns for the div_count tree. The same bound holds the skew between Gray
# bits far below a div_clk period. Clock groups would drop it, so the domains are kept apart by
# these bounds and by hold false paths.
set gray_synchronizers [get_cells {counter.rise_meta* counter.fall_meta*}]
set_max_delay 1.0 -ignore_clock_latency -from [get_clocks div_clk] -to $gray_synchronizers
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]

# clk_ref to div_clk
# The synchronized reset crosses into the asynchronous clears of the Gray counters and the
# reference watchdog. The Gray counters' first count after release changes bit 0 alone, so a
# release that lands near a div_clk edge costs at most one count in the first window, which the
# band search's settle time covers. div_clk is held while the reset is released, so the watchdog
# sees no edge near it. The watchdog's reference toggle and acknowledge enter two-flop
# synchronizers on div_clk, where a change seen one period late only delays the watchdog.
set_max_delay 6.4 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]

# reference watchdog to clk_ref and to lock
# The watchdog's flag enters a two-flop synchronizer on clk_ref, and it also clears the lock
# output through one gate while the reference is stopped, so that path has no clk_ref edge to
# meet. Both are bounded by a div_clk period, and their hold checks fall under the div_clk to
# clk_ref false path above.
set watchdog_flag [get_cells watchdog.lost*]
set_max_delay 6.4 -ignore_clock_latency -from $watchdog_flag -to [get_cells watchdog.stop_meta*]
set_max_delay 6.4 -ignore_clock_latency -from $watchdog_flag -to [get_ports lock]
