# conversion control: clk, DONE made inside from clkc, and the detector's latch clock DL
set clk_period 8.333

# corner of the report (FLOW_CORNER, slow unless set); the flow repairs with the slow figures
set corner slow
if {[info exists ::env(FLOW_CORNER)]} { set corner $::env(FLOW_CORNER) }

# Latest DL after CLKC's rise (the MSB 1 LSB above its trip point, placement bench, extracted,
# ss_cold / tt / ff_hot 1.35 / 0.72 / 0.52 ns, and 0.1 ns for mismatch), and the capture's
# delay from DL to rdy (detector_alone on the drawn detector: 0.95 / 0.62 / 0.47 ns as first
# drawn, 0.85 / 0.56 / 0.41 ns with the final precharge; the larger figures are kept).
# The clock below has a 50% duty; at 45% CLKC falls, and DONE comes, 0.42 ns earlier, so that
# is added to the capture's delay.
set dl_latest [dict get {slow 1.45 typ 0.82 fast 0.62} $corner]
set capture_delay [dict get {slow 0.95 typ 0.62 fast 0.47} $corner]
set duty_allowance 0.42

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
set_input_delay -clock DL -max [expr {$dl_latest + $capture_delay + $duty_allowance}] $latched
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
