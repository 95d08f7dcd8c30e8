current_design sequencer

# CLOCK
# Normal mode clocks the sequencer at 10 MHz, faster than any test-mode clock.
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# INPUTS AND LOADS
# The mode lines run about 100 fF of wire to the phase generator's inputs, and tlvl and
# tdone go to pins.
set mode_outputs [get_ports {en_sig en_loop rst tsel mode3}]
set pin_outputs [get_ports {tlvl tdone}]
set_input_transition 0.3 [get_ports {clk tmode order3}]
set_load 0.12 $mode_outputs
set_load 0.05 $pin_outputs
set_max_transition 1.5 [current_design]

# TMODE AND ORDER3
# Both pins are asynchronous to clk. tmode clears its retiming stages directly and its rise
# is retimed by them, and order3 enters its own two stages, so each path keeps a bound on
# its delay and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {tmode order3}]
set_false_path -hold -from [get_ports {tmode order3}]

# OUTPUTS
# The phase generator captures the mode controls at the falling clk edge, 50 ns after the
# rising edge that launches them. Half of that is left to the wiring and the capture.
set_output_delay 25.0 -clock clk -clock_fall -max $mode_outputs
set_output_delay 0.0 -clock clk -clock_fall -min $mode_outputs

# the tester reads tlvl and tdone in the following cycle
set_output_delay 50.0 -clock clk -max $pin_outputs
set_output_delay 0.0 -clock clk -min $pin_outputs
