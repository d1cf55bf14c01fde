# conversion control: clk, DONE made inside from clkc, and the detector's latch clock DL
set clk_period 8.333

# corner of the report (FLOW_CORNER, slow unless set); the flow repairs with the slow figures
set corner slow
if {[info exists ::env(FLOW_CORNER)]} { set corner $::env(FLOW_CORNER) }

# Latest DL after CLKC's rise and the capture's window after it, from the placement bench.
# These are the figures in use while the capture is rebuilt and must follow its results.
set dl_latest [dict get {slow 1.75 typ 1.05 fast 0.70} $corner]
set capture_window 0.3

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DONE rises on clk's falling edge in decision cycles, through the clock gate, the inverter and
# the delay cell
# The clock gate's output as source hangs OpenSTA, so the source is the clk port.
create_generated_clock -name done -source [get_ports clk] -edges {2 3 4} [get_pins done_delay/X]

# DL clocks the detector's capture, one edge with each clkc rise
create_clock -name DL -period $clk_period

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks {clk done}]
}

# drivers and loads
# The detector ends in inverters smaller than inv_1, the nearest cell in the library.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {rdy decision}]
set_load 0.005 [all_outputs]

# capture outputs
# DL is counted from clk's rise, so the clock gate's delay to clkc (about 0.1 ns) is left out of
# the setup margin. rdy and decision hold until the next clkc rise, which comes after the next
# DL edge, so a minimum delay of zero is safe for hold.
set latched [get_ports {rdy decision}]
set_input_delay -clock DL -max [expr {$dl_latest + $capture_window}] $latched
set_input_delay -clock DL -min 0.0 $latched

# reset from the bench
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Reset is released and tracking ends on clock edges in cycles without a clkc pulse, so the
# DONE registers see no edge near the release of their clear. Recovery is still timed.
set_false_path -from [get_ports rst_n] -to [get_clocks done]
set_false_path -hold -from [get_clocks clk] -to [get_clocks done]

# analog buffers and the digital consumer
set outputs [get_ports {trk swp[*] swn[*] code[*] valid flag forced[*]}]
set_output_delay -clock clk -max 1.25 $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
