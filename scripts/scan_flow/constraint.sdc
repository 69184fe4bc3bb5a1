# Scan chain constraints
current_design scan_chain

# A 100 ns SCAN_CLK (10 MHz) is well within the scan rate of a production
# tester's digital channels, and a word of 9 clocks still takes under 1 us.
set clk_period 100.0
create_clock -name scan_clk -period $clk_period [get_ports scan_clk]

# Tester inputs and outputs
set tester_delay [expr {$clk_period * 0.2}]
set_input_delay $tester_delay -clock scan_clk [get_ports {scan_in scan_load scan_rst_n}]
set_output_delay $tester_delay -clock scan_clk [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
