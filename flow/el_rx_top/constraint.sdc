current_design el_rx_top

# CLOCKS
create_clock -name clk_byte -period 4.0 [get_ports clk_byte]
create_clock -name clk_word -period 8.0 [get_ports clk_word]
for {set lane 0} {$lane < 17} {incr lane} {
  create_clock -name clk_lane_$lane -period 4.0 [get_ports "clk_lane\[$lane\]"]
}
create_clock -name clk_ref -period 2.0 [get_ports clk_ref]  ;# fastest reference allowed
set_clock_uncertainty 0.05 [all_clocks]

# The 125 MHz is the divider stage after the shared 250 MHz, which toggles about 0.2 ns after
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

# ELASTIC BUFFER CROSSING
# Each lane clock is the forwarded clock after its own deskew, so it has the shared
# 250 MHz frequency at a phase unknown to the logic. Its only path into clk_byte is an
# entry of the elastic buffer read through the read pointer's mux, which read edge k + 4
# takes after write edge k, so the entry is stable for at least two periods around the
# read edge whatever the phase. The crossing is bounded to one period of data path,
# clock latency left out, and has no hold check.
for {set lane 0} {$lane < 17} {incr lane} {
  set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_lane_$lane] -to [get_clocks clk_byte]
  set_false_path -hold -from [get_clocks clk_lane_$lane] -to [get_clocks clk_byte]
}

# DEAD CLOCK MONITOR CROSSINGS
# The beat toggles every eight words into a three-stage synchroniser on clk_ref, and
# clock_dead returns through two stages on clk_word. The clocks are unrelated, so each
# crossing is bounded to the faster clock's period and has no hold check.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clk_ref]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_word]

# The clock_dead port leaves from the clk_ref side and the core synchronises it
set_max_delay 2.0 -to [get_ports clock_dead]
set_false_path -hold -to [get_ports clock_dead]

# RESET
# rst_n is asynchronous and only reaches the reset synchronisers. The bound keeps their
# releases within half a byte period of each other, which keeps the elastic buffer's
# read pointer three to five entries behind its write pointer.
set_max_delay 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# clock_dead, a clk_ref register, also holds each lane's two buffer synchronisers (lane
# clock and clk_byte) while the forwarded clock is lost. Their release is bounded for the
# same reason, counted from that register with clock latency left out since clk_ref is
# unrelated to the lane clocks and clk_byte, and has no hold check.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_byte]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_byte]
for {set lane 0} {$lane < 17} {incr lane} {
  set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_lane_$lane]
  set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_lane_$lane]
}

# ANALOG CONTROLS
# Deskew and Vref codes are levels that the analog blocks never sample, and training
# waits 16 words after each change. They are bounded to one word period from their
# registers and have no hold check. The clock Vref watchdog switches clock_vref's
# multiplexer from the clk_ref side while both of its inputs hold still, and the same
# bound covers that path.
set analog_controls [get_ports {deskew_coarse[*] deskew_fine[*] vref0[*] vref1[*] clock_vref[*]}]
set_max_delay 8.0 -to $analog_controls
set_false_path -hold -to $analog_controls

# DEMULTIPLEXER SIDE
# The lane clock's rising edge is the falling edge of the demultiplexers' ck4, and the
# lane bench found their last change at least 1.92 ns before it and the next at least
# 2.0 ns after it at every corner. 0.1 ns of each is kept for the wiring.
for {set lane 0} {$lane < 17} {incr lane} {
  set bits {}
  for {set bit 0} {$bit < 8} {incr bit} {
    lappend bits "rx_byte\[[expr {8 * $lane + $bit}]\]"
  }
  set_input_delay -clock clk_lane_$lane -max 2.18 [get_ports $bits]
  set_input_delay -clock clk_lane_$lane -min 1.9 [get_ports $bits]
}

# CORE SIDE
# The core's registers share the 125 MHz tree, so its ports count from the mean
# clock arrival at this block's registers once the tree is built.
source /opt/signoff/sdc.tcl
set core_clock [at_mean_arrival clk_word]
set core_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set core_outputs [get_ports {reg_read_data[*] rx_word[*] tx_pattern_request[*] busy done \
  retrain_request repair_request repair[*] trained[*] train_step[*] train_lane[*] ref_lane[*] trace_*}]
set_input_delay {*}$core_clock -max 2.0 $core_inputs
set_input_delay {*}$core_clock -min 0.0 $core_inputs
set_output_delay {*}$core_clock -max 2.0 $core_outputs
set_output_delay {*}$core_clock -min 0.0 $core_outputs
