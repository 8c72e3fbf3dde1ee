current_design elam_tx

# clocks
create_clock -name transmit_word_clock -period 4.0 [get_ports word_clock]
create_clock -name register_clock -period 10.0 [get_ports register_clock]

# the same jitter allowance as the receive part
set_clock_uncertainty -setup 0.05 [all_clocks]

# 5 % on every cell and net delay, early and late, as the flow rows state
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# bus from the receive part, 30 % of the period outside
set register_inputs [get_ports {address[*] write_data[*] write read}]
set register_outputs [get_ports {read_data[*] read_valid read_address[*] launch_tap[*]}]
set_input_delay -clock register_clock -max 3.0 $register_inputs
set_input_delay -clock register_clock -min 0.0 $register_inputs
set_output_delay -clock register_clock -max 3.0 $register_outputs
set_output_delay -clock register_clock -min 0.0 $register_outputs

# Data from the core and symbols to the serializer trees, 30 % of the period outside. The
# core's own clock-to-output is not known here, so none is counted as min input delay.
set_input_delay -clock transmit_word_clock -max 1.2 [get_ports {data_in[*]}]
set_input_delay -clock transmit_word_clock -min 0.0 [get_ports {data_in[*]}]
set_output_delay -clock transmit_word_clock -max 1.2 [get_ports {tx_msb[*] tx_lsb[*]}]
set_output_delay -clock transmit_word_clock -min 0.0 [get_ports {tx_msb[*] tx_lsb[*]}]

# Reset is asserted asynchronously and each domain releases it through its own synchroniser.
# It reaches the synchronisers' clears within one word period, and has no hold relation.
set_max_delay 4.0 -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# RUN crosses through a two-stage synchroniser, and the pattern, data select and lane enables
# are locked while RUN is set. Each settles within one word period, with no hold relation.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks register_clock] -to [get_clocks transmit_word_clock]
set_false_path -hold -from [get_clocks register_clock] -to [get_clocks transmit_word_clock]
