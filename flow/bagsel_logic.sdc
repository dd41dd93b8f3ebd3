# times in ps, capacitance in fF

current_design bagsel_logic

set word_period 2000
set ser_period 1000

# ser_clk is twice word_clk, and both rise together
create_clock -name word_clk -period $word_period -waveform [list 0 [expr {$word_period / 2}]] [get_ports word_clk]
create_clock -name ser_clk -period $ser_period -waveform [list 0 [expr {$ser_period / 2}]] [get_ports ser_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# jitter of the clock sources, which the derate does not cover
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# on-chip variation, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input is driven by a small buffer and each clock by a larger one, and every output sees a
# gate and a short wire
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y [get_ports {word_clk ser_clk}]
set_load 3 [all_outputs]

source /opt/signoff/sdc.tcl

# controller side
# the memory controller's flops sit on the same word_clk tree, so these budgets count from the
# mean arrival at the logic's registers. half the period is left to the controller's own logic, and
# no clock to output is credited for hold.
set controller_in [get_ports {reg_addr[*] reg_wdata[*] reg_we wr_en wr_word[*] rd_req}]
set controller_out [get_ports {reg_rdata[*] cmd_ready rd_valid rd_word[*]}]
set word_tree [at_mean_arrival word_clk]

set_input_delay {*}$word_tree -max [expr {$word_period / 2}] $controller_in
set_input_delay {*}$word_tree -min 0 $controller_in
set_output_delay {*}$word_tree -max [expr {$word_period / 2}] $controller_out
set_output_delay {*}$word_tree -min 0 $controller_out

# rst_n leaves the controller's reset synchroniser flop directly and reaches the gearbox's
# falling-edge registers on ser_clk half a period later
set_input_delay {*}$word_tree -max 200 [get_ports rst_n]
set_input_delay {*}$word_tree -min 0 [get_ports rst_n]

# the gearbox's byte register takes rst_n on ser_clk's falling edge, behind a word register that
# holds tx_word and dqs_en at 0 from reset until the first write, which cmd_ready keeps low through
# bring-up. that register loads the same bytes at the first two falling edges after the release
# whichever value of rst_n it sees, so the release is checked at the second one.
set_multicycle_path -setup 2 -from [get_ports rst_n] -to [get_clocks ser_clk]
set_multicycle_path -hold 1 -from [get_ports rst_n] -to [get_clocks ser_clk]

# slice side
# the DLL takes ser_clk where the logic does, so these delays count from the clock at the port and
# the logic's own tree latency is spent from them.

# the serializers load the byte on ck6, 0 to 100 ps after ser_clk rises (about 50 ps at lock),
# and need 150 ps of setup and of hold there
set byte_out [get_ports {tx_byte[*] dqst_byte[*] dqsc_byte[*]}]
set_output_delay -clock ser_clk -max 150 $byte_out
set_output_delay -clock ser_clk -min -250 $byte_out

# the deserializer's byte register changes after ck0 or ck4, 298 to 321 ps and half a period later
# after ser_clk rises, plus 42 to 69 ps of clock to output and 10 ps of wire
set_input_delay -clock ser_clk -max 900 [get_ports {rx_byte[*]}]
set_input_delay -clock ser_clk -min 330 [get_ports {rx_byte[*]}]

# DLL, ZQ, reference, strobe delay and driver controls. rd_en has the shortest window: it must
# reach the rings after the parked strobe and before the first preamble edge, about half a
# nanosecond after the word_clk edge with the bench's channel. each of these outputs is given
# 400 ps from the word_clk edge at the port.
set slice_out [get_ports {dll_preset dll_hold dll_arm dll_band clk_en zq_step zq_rep_pu[*] zq_rep_pd[*]
                          zq_swap zq_strobe zq_pu[*] zq_pd[*] vref_code[*] dqs_code[*] rd_phase rd_en
                          drv_oe drv_odt dram_rd}]
set_output_delay -clock word_clk -max [expr {$word_period - 400}] $slice_out
set_output_delay -clock word_clk -min 0 $slice_out

# the late bit and the ZQ comparator's decision are asynchronous and each passes two synchroniser
# flops, so they keep a bound on their wire and no hold check
set async_in [get_ports {dll_late zq_cmp}]
set_input_delay -clock word_clk 0 $async_in
set_max_delay -ignore_clock_latency 500 -from $async_in
set_false_path -hold -from $async_in
