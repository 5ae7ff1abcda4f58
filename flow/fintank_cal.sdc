# CLOCKS
create_clock -name REF -period 20.0 [get_ports REF]
create_clock -name DIV -period 3.7 [get_ports DIV]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 4.0 -clock REF [all_inputs -no_clocks]
set_output_delay 4.0 -clock REF [all_outputs]

# The reset is asserted asynchronously and released by each domain's own synchroniser, so its
# delay counts from the pin.
set_input_delay 0.0 -clock REF [get_ports RST_N]

# CROSSINGS
# window level into the first DIV synchroniser flop, one DIV period at most
set_max_delay 3.7 -ignore_clock_latency -from [get_clocks REF] -to [get_pins {*window_meta*/D}]
set_false_path -hold -from [get_clocks REF] -to [get_pins {*window_meta*/D}] ;# synchroniser input, no hold check

# window echo into the first REF synchroniser flop, one DIV period at most
set_max_delay 3.7 -ignore_clock_latency -from [get_clocks DIV] -to [get_pins {*echo_meta*/D}]
set_false_path -hold -from [get_clocks DIV] -to [get_pins {*echo_meta*/D}] ;# synchroniser input, no hold check

# reset into the DIV reset synchroniser, one DIV period at most
set_max_delay 3.7 -ignore_clock_latency -from [get_clocks REF] -to [get_pins {*div_rst_meta*/RESET_B *div_rst_n*/RESET_B}]
set_false_path -hold -from [get_clocks REF] -to [get_pins {*div_rst_meta*/RESET_B *div_rst_n*/RESET_B}] ;# asynchronous assertion, no removal check

# count bus, read at least two REF cycles after the echo falls, so one REF period bounds its skew
set_max_delay 20.0 -ignore_clock_latency -from [get_cells {*div_count*}] -to [get_clocks REF]
set_false_path -hold -from [get_cells {*div_count*}] -to [get_clocks REF] ;# held stable by the echo handshake, no hold check
