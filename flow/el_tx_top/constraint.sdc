current_design el_tx_top

# CLOCKS
create_clock -name clk_byte -period 4.0 [get_ports clk_byte]
create_clock -name clk_word -period 8.0 [get_ports clk_word]
set_clock_uncertainty 0.05 [all_clocks]

# The 125 MHz is the divider stage after the 250 MHz, which toggles about 0.2 ns after
# its rising edge at typical, taken as 0.1 to 0.3 ns over the corners. The middle is
# its source latency and the rest is uncertainty on the crossings alone, so that paths
# within one clock see no spread of a latency that both of their edges share.
set_clock_latency -source 0.2 [get_clocks clk_word]
set_clock_uncertainty 0.15 -from [get_clocks clk_word] -to [get_clocks clk_byte]
set_clock_uncertainty 0.15 -from [get_clocks clk_byte] -to [get_clocks clk_word]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# RESET
# rst_n is asynchronous and only reaches the two reset synchronisers. The bound keeps
# their releases within half a byte period of each other.
set_max_delay 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# SERIALIZER SIDE
# The 8:4 latches take bits 0 to 3 at the falling edge of the 250 MHz and bits 4 to 7
# at the next rising edge. The lane bench leaves them free to change from just after a
# rising edge to 1.9 ns after it, so every bit must settle within 1.7 ns of the edge at
# the port (0.2 ns kept for the latches' own setup) and must not move within 0.1 ns.
set_output_delay -clock clk_byte -max 2.3 [get_ports {tx_byte[*]}]
set_output_delay -clock clk_byte -min -0.1 [get_ports {tx_byte[*]}]

# CORE SIDE
# The core's registers share the 125 MHz tree, so its ports count from the mean
# clock arrival at this block's registers once the tree is built.
source /opt/signoff/sdc.tcl
set core_clock [at_mean_arrival clk_word]
set core_inputs [get_ports {data[*] reg_write reg_address[*] reg_write_data[*]}]
set core_outputs [get_ports {reg_read_data[*]}]
set_input_delay {*}$core_clock -max 2.0 $core_inputs
set_input_delay {*}$core_clock -min 0.0 $core_inputs
set_output_delay {*}$core_clock -max 2.0 $core_outputs
set_output_delay {*}$core_clock -min 0.0 $core_outputs
