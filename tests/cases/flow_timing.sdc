###############################################################################
# Created by write_sdc
###############################################################################
current_design bagsel_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name word_clk -period 2000.0000 [get_ports {word_clk}]
set_clock_uncertainty -setup 20.0000 word_clk
set_clock_uncertainty -hold 10.0000 word_clk
create_clock -name ser_clk -period 1000.0000 [get_ports {ser_clk}]
set_clock_uncertainty -setup 20.0000 ser_clk
set_clock_uncertainty -hold 10.0000 ser_clk
set_propagated_clock [get_clocks {word_clk}]
set_propagated_clock [get_clocks {ser_clk}]
set_input_delay 330.0000 -clock [get_clocks {ser_clk}] -min -add_delay [get_ports {rx_byte[0]}]
set_input_delay 900.0000 -clock [get_clocks {ser_clk}] -max -add_delay [get_ports {rx_byte[0]}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {dll_late}]\
           [get_ports {zq_cmp}]] 500.0000
###############################################################################
# Environment
###############################################################################
set_load -pin_load 3.0000 [get_ports {tx_byte[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
