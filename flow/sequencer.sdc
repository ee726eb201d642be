source /opt/signoff/sdc.tcl

# CLOCK
# Acquisition is clk high, 20 ns at the shortest
create_clock -name clk -period 200 -waveform {0 20} [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set handshake_inputs [get_ports {valid_ra dec_ra done valid_s2 dec_a dec_b dec_i}]
set analog_outputs [get_ports {en_ra amp en_s2 ctl_p* ctl_m* a_pos* a_neg* b_pos* b_neg*}]
set code_outputs [get_ports {dout* drdy}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# LATCH LOOPS
# Each set-reset latch of kit gates is a combinational loop. It is cut at the input of its set gate
# that its own output drives back, so that set and clear still reach the output.
set_disable_timing -from C1 -to Y [get_cells g_stage1_token*_pass_set_gate]
set_disable_timing -from B1 -to Y [get_cells {sign_pass_set_gate g_stage2_token*_pass_set_gate *_latch_set_gate}]
set_disable_timing -from B -to Y [get_cells *_mark_set_gate]

# HANDSHAKE LOOPS
# A strobe sets the next token's latch, whose inner node closes that strobe: cut at the strobe gate
set_disable_timing -from C -to Y [get_cells *_strobe*_open_gate]
set_disable_timing -from D -to Y [get_cells sign_open_gate]

# CODE CAPTURE
# out_done closes the code latches a flip-flop delay after the clk rise, by design. OpenSTA warns
# that the gate's pin is no endpoint, yet the exception removes its gating hold check.
set_false_path -hold -to [get_pins capture_gate/A]

# OUTPUT FLIP-FLOP
# out_done's reset is released by the same clk edge that clocks it, through the capture delay
set_multicycle_path 0 -setup -from [get_ports clk] -to [get_pins -of_objects [all_registers -edge_triggered] -filter "lib_pin_name == RESET_B"]

# PORTS
set outside [at_mean_arrival clk]

# The analog side's valids and decisions are self-timed. A decision taken before an abort reaches
# the code latches within the shortest acquisition.
set_max_delay 20.0 -ignore_clock_latency -from $handshake_inputs
set_false_path -hold -from $handshake_inputs
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]

# DAC controls and enables settle before the sampling edge. The analog side takes clk from the
# pin, not from this block's tree.
set_output_delay -clock clk -clock_fall -min 0.0 $analog_outputs
set_output_delay -clock clk -clock_fall -max 2.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $code_outputs
set_output_delay {*}$outside -max 2.0 $code_outputs
