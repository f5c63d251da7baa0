# mqc_logic constraints (ps, fF)

current_design mqc_logic

# clocks
create_clock -name ref -period 4000 [get_ports clk]
# fb is 250 MHz in lock but reaches about 461 MHz in the fastest band at ff_m40c with N = 16
create_clock -name fb -period 1970 [get_ports fb]

# derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {clk fb}]
set_driving_cell -lib_cell INVx1_ASAP7_75t_R -pin Y [get_ports {count[*] dout}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_load 5 [all_outputs]

# register port, synchronous to the reference
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref -max 1600 $register_inputs
set_input_delay -clock ref -min 0 $register_inputs
set_output_delay -clock ref -max 1600 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref -min 0 [get_ports {reg_rdata[*]}]

# detector decision, from the comparator clocked by the reference (its decks read it 0.7 ns after the edge)
set_input_delay -clock ref -max 1000 [get_ports dout]
set_input_delay -clock ref -min 0 [get_ports dout]

# counter result, stopped within one ck2 cycle (0.9 ns at the slowest) of the edge that lowers gate
set_input_delay -clock ref -max 2000 [get_ports {count[*]}]
set_input_delay -clock ref -min 0 [get_ports {count[*]}]
# count is read two edges after the one that lowers gate
set_multicycle_path -setup 2 -from [get_ports {count[*]}]
# count then holds until the gate opens again, eight cycles after the read
set_false_path -hold -from [get_ports {count[*]}]

# reset
set_input_delay -clock ref 0 [get_ports rst_n]
# rst_n only clears the two-flop synchroniser, which takes the metastability of its release
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
# the release has no phase to the reference, so removal is left to the synchroniser too
set_false_path -hold -from [get_ports rst_n]

# static levels into the analog blocks, settled within the cycle
set analog_outputs [get_ports {en vsel[*] icp[*] band[*] nsel[*] gate trim_i[*] trim_q[*]
                               trim_ib[*] trim_qb[*] sel[*] chop det_rst locked cal_fail}]
set_output_delay -clock ref -max 0 $analog_outputs
set_output_delay -clock ref -min 0 $analog_outputs

# feedback edge count
# the Gray count moves one bit an fb edge, so only the skew of its bits into the capture is bounded
set_max_delay 1000 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
# fb has no fixed phase to the reference out of lock, so the capture has no hold relation
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
# the synchronised reset reaches the fb counter at any phase, and the detector differences its counts
set_max_delay 2000 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
# for the same reason the counter's reset removal has no relation to fb
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
