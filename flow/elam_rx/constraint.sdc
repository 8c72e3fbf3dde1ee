current_design elam_rx

# clocks
# The 125 MHz half clock only enters as data, sampled on the falling word-clock edge, and the
# gearbox's half rate is an enable of word-clock registers, so it is no clock here.
create_clock -name receive_word_clock -period 4.0 [get_ports word_clock]
create_clock -name register_clock -period 10.0 [get_ports register_clock]

# The receive clock path moves up to 20 ps with supply noise (the specification's clock path
# row), and 50 ps of set-up uncertainty covers that with the dividers' own jitter.
set_clock_uncertainty -setup 0.05 [all_clocks]

# 5 % on every cell and net delay, early and late, as the flow rows state
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# host register bus and the bus to the transmit part, 30 % of the period outside
set register_inputs [get_ports {address[*] write_data[*] write read remote_read_data[*] remote_read_valid remote_read_address[*]}]
set register_outputs [get_ports {read_data[*] read_valid remote_address[*] remote_write_data[*] remote_write remote_read}]
set_input_delay -clock register_clock -max 3.0 $register_inputs
set_input_delay -clock register_clock -min 0.0 $register_inputs
set_output_delay -clock register_clock -max 3.0 $register_outputs
set_output_delay -clock register_clock -min 0.0 $register_outputs

# static settings and status to the analog blocks and the host
set setting_outputs [get_ports {slicer_code[*] ctle_cal[*] divider_reset_n training_done good_lanes[*]}]
set_output_delay -clock register_clock -max 3.0 $setting_outputs
set_output_delay -clock register_clock -min 0.0 $setting_outputs

# The demultiplexer's outputs change 1.26 to 1.42 ns (phase A) and 1.76 to 1.91 ns (phase B)
# after ck4 rises at its pins, at the slow and fast corners (demux4 block deck, commit 0c4d66a,
# the outputs' crossings read against ck4). The word clock is that ck4, so its clock-to-output
# is the min input delay, less 0.26 ns for the word clock's buffer to this part, and the max
# is half the period.
set symbol_inputs [get_ports {rx_msb_a[*] rx_lsb_a[*] rx_msb_b[*] rx_lsb_b[*]}]
set_input_delay -clock receive_word_clock -max 2.0 $symbol_inputs
set_input_delay -clock receive_word_clock -min 1.0 $symbol_inputs

# The receiving logic takes rx_data one word later on the half clock's rising edge, and
# 30 % of the period covers its set-up and the skew between the two divider outputs.
set_output_delay -clock receive_word_clock -max 1.2 [get_ports {rx_data[*]}]
set_output_delay -clock receive_word_clock -min 0.0 [get_ports {rx_data[*]}]

# The half clock's edges come within a quarter period of the word clock's rising edge (the
# skew between the two divider outputs), and the falling word-clock edge samples it.
set_input_delay -clock receive_word_clock -max 1.0 [get_ports half_clock]
set_input_delay -clock receive_word_clock -min -1.0 [get_ports half_clock]

# Reset is asserted asynchronously and each domain releases it through its own synchroniser.
# It reaches the synchronisers' clears within one word period, and has no hold relation.
set_max_delay 4.0 -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# The static settings (mode, lane, phase, slicer, target, pattern, relock, settle and count
# words) change only while no measurement runs, and the request and abort that follow them
# cross through two-stage synchronisers. divider_reset_n clears the gearbox's half-rate
# registers while the word clock stands still. Each settles within one word period, with no
# hold relation.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks register_clock] -to [get_clocks receive_word_clock]
set_false_path -hold -from [get_clocks register_clock] -to [get_clocks receive_word_clock]

# The acknowledge and the gearbox's realignment flag cross through two-stage synchronisers,
# and the results that the acknowledge answers for (passed, ones, total, the unlocked and lost
# flags) hold still from before it rises until the request falls. Each settles within one
# word period, with no hold relation.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks receive_word_clock] -to [get_clocks register_clock]
set_false_path -hold -from [get_clocks receive_word_clock] -to [get_clocks register_clock]
