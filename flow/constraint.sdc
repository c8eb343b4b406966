current_design cestot_logic

# clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# The host launches rst_n, cfg_shift, cfg_din and rd_shift from its own flops on the same clock and
# samples rd_dout and overflow the same way. Its clock to output and the wiring take 1 to 4 ns.
set host_inputs [get_ports {rst_n cfg_shift cfg_din rd_shift}]
set_input_delay -clock clk -max 4.0 $host_inputs
set_input_delay -clock clk -min 1.0 $host_inputs
set_output_delay -clock clk -max 4.0 [get_ports {rd_dout overflow}]
set_output_delay -clock clk -min 0.0 [get_ports {rd_dout overflow}]

# enable and disc change at any time against clk and enter through two-flop synchronisers. A
# 5 ns budget keeps each first flop near its pin, and a hold check on them would mean nothing.
set asynchronous [get_ports {enable disc}]
set_input_delay -clock clk -max 5.0 $asynchronous
set_input_delay -clock clk -min 0.0 $asynchronous
set_false_path -hold -from $asynchronous

# pd, boost, park, trim and krum set the analog blocks' bias and switches, which sample nothing
# and settle over microseconds, so they only need to leave the block within half a clock
set analog_outputs [get_ports {pd boost park trim[*] krum[*]}]
set_output_delay -clock clk -max 5.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs
