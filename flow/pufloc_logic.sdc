# CLOCKS
# REF comes from the reference input and DIV from the divider. Both run at
# 125 MHz with no fixed phase between them.
set period 8.0

create_clock -name ref_clk -period $period [get_ports ref_clk]
create_clock -name div_clk -period $period [get_ports div_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# TDC SAMPLER WORD
# The samplers are clocked by DIV at the pin, so Q moves 0.3 to 0.5 ns after
# the edge that the logic's own tree delivers later. The hold check makes sure
# the logic's DIV still arrives before Q moves, which keeps exactly one cycle
# of capture latency.
set_input_delay -clock div_clk -max 0.5 [get_ports {q[*] q_ref}]
set_input_delay -clock div_clk -min 0.3 [get_ports {q[*] q_ref}]

# REGISTER BUS AND COMPARATOR
set_input_delay -clock ref_clk -max 2.0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -min 0.2 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk 0.0 [get_ports {cmp rst_n}]

# OUTPUTS
set div_outputs [get_ports {band[*] fine[*] ft[*] fb[*] running}]
set ref_outputs [get_ports {reg_rdata[*] rat[*] replica[*] search cmp_en lock lol cal_fail}]

set_output_delay -clock div_clk -max 1.0 $div_outputs
set_output_delay -clock div_clk -min 0.0 $div_outputs
set_output_delay -clock ref_clk -max 1.0 $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# ASYNCHRONOUS INPUTS
# The comparator output enters through a two-flop synchroniser, and the raw
# reset only reaches the reset synchronisers' clears. Both keep a bound of one
# period instead of a clocked check.
set_max_delay $period -ignore_clock_latency -from [get_ports {cmp rst_n}]
set_false_path -hold -from [get_ports {cmp rst_n}]

# CLOCK DOMAIN CROSSINGS
# Status bits and the band search count cross in two flip-flops (the count in
# Gray code), and the load words cross only while the DIV datapath is held. A
# bound of one period keeps every crossing short without a clocked check.
set_max_delay $period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay $period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
