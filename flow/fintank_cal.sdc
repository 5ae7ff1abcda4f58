# CLOCKS
# DIV is timed at 555 MHz, the fastest the divider gives when it runs by itself with a dead tank.
# Only the prescaler runs at that rate, and the counter runs on its output.
create_clock -name REF -period 20.0 [get_ports REF]
create_clock -name DIV -period 1.8 [get_ports DIV]
create_generated_clock -name DIV4 -source [get_ports DIV] -divide_by 4 [get_pins {*prescaler.count_clk*/Q}]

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

# START and TARGET come from outside the REF domain and are bounded below, so their delays count
# from the pin as well.
set_input_delay 0.0 -clock REF [get_ports {START TARGET[*]}]

# CROSSINGS
# window level into the first DIV4 synchroniser flop, one DIV4 period at most
set_max_delay 7.2 -ignore_clock_latency -from [get_clocks REF] -to [get_pins {*window_meta*/D}]
set_false_path -hold -from [get_clocks REF] -to [get_pins {*window_meta*/D}] ;# synchroniser input, no hold check

# window echo into the first REF synchroniser flop, one DIV4 period at most
set_max_delay 7.2 -ignore_clock_latency -from [get_clocks DIV4] -to [get_pins {*echo_meta*/D}]
set_false_path -hold -from [get_clocks DIV4] -to [get_pins {*echo_meta*/D}] ;# synchroniser input, no hold check

# reset into the counter's DIV4 reset synchroniser, one DIV4 period at most
set_max_delay 7.2 -ignore_clock_latency -from [get_clocks REF] -to [get_pins {*div_rst_meta*/RESET_B *div_rst_n*/RESET_B}]
set_false_path -hold -from [get_clocks REF] -to [get_pins {*div_rst_meta*/RESET_B *div_rst_n*/RESET_B}] ;# asynchronous assertion, no removal check

# reset into the prescaler's DIV reset synchroniser, one DIV period at most
set_max_delay 1.8 -ignore_clock_latency -from [get_clocks REF] -to [get_pins {*prescaler.rst_meta*/RESET_B *prescaler.rst_sync*/RESET_B}]
set_false_path -hold -from [get_clocks REF] -to [get_pins {*prescaler.rst_meta*/RESET_B *prescaler.rst_sync*/RESET_B}] ;# asynchronous assertion, no removal check

# START into the first REF synchroniser flop, within 3.7 ns to leave most of a REF period for resolution
set_max_delay 3.7 -ignore_clock_latency -from [get_ports START] -to [get_pins {*start_meta*/D}]
set_false_path -hold -from [get_ports START] -to [get_pins {*start_meta*/D}] ;# synchroniser input, no hold check

# TARGET, held for four REF cycles from the START rise and read two to three cycles after it, one REF period at most
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {TARGET[*]}] -to [get_clocks REF]
set_false_path -hold -from [get_ports {TARGET[*]}] -to [get_clocks REF] ;# held across its sampling edge by the START rule, no hold check

# DIV4 count bus, read at least two REF cycles after the echo falls, so one REF period bounds its skew
set_max_delay 20.0 -ignore_clock_latency -from [get_cells {*div_count*}] -to [get_clocks REF]
set_false_path -hold -from [get_cells {*div_count*}] -to [get_clocks REF] ;# held stable by the echo handshake, no hold check
