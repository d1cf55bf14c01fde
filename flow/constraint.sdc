# conversion control: clk, the detector's done and its latch clock DL
set clk_period 8.333

# The deadline chain's delay after clk follows the corner (FLOW_CORNER, slow
# unless set). The flow repairs both corners with the slow delay.
set corner slow
if {[info exists ::env(FLOW_CORNER)]} { set corner $::env(FLOW_CORNER) }
set done_latency [dict get {slow 2.5 fast 0.9 typ 1.5} $corner]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# done comes from the deadline chain, ideal up to its port
create_clock -name done -period $clk_period [get_ports done]
set_clock_latency -source $done_latency [get_clocks done]

# DL clocks the detector's latch, which holds rdy and decision
create_clock -name DL -period $clk_period
set_clock_latency -source [expr {$done_latency - 0.5}] [get_clocks DL]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks {clk done}]
}

# drivers and loads
# The detector and the deadline chain end in inverters smaller than inv_1.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {done rdy decision}]
set_load 0.005 [all_outputs]

# latch outputs
# DL leads done by 0.4 to 0.6 ns, so the latch's data is valid 0.1 ns after the
# nominal DL. It holds until clkc falls, at least 0.1 ns after the falling edge of clk.
set latched [get_ports {rdy decision}]
set_input_delay -clock DL -max 0.1 $latched
set_input_delay -clock DL -min [expr {$clk_period / 2 + 0.1 - ($done_latency - 0.5)}] $latched

# Each decision is caught by the done edge that follows its own DL in the same
# cycle, so setup is checked on that edge and hold on that edge too.
set_multicycle_path -setup 0 -from [get_clocks DL] -to [get_clocks done]
set_multicycle_path -hold -1 -from [get_clocks DL] -to [get_clocks done]

# reset from the bench
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Reset is released while the clock gate holds clkc low (cycle 11), and done
# has no edge until cycle 3, so its removal against done is no real path.
set_false_path -from [get_ports rst_n] -to [get_clocks done]

# analog buffers and the digital consumer
set outputs [get_ports {trk swp[*] swn[*] code[*] valid flag forced[*]}]
set_output_delay -clock clk -max 1.25 $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
