Logic flow
==========

The conversion control (``rtl/sar_ctrl.sv``) is placed and routed by the stock
OpenROAD-flow-scripts flow for ihp-sg13g2. ``bash flow/flow.sh``, from the project root, runs
the flow in ``$SIGNOFF_DIR/orfs`` (``build/flow/orfs`` when it is not set) with one core, and
then times the routed block in its own OpenROAD sessions, one Liberty corner at a time, with
the SPEF that the flow extracted. The flow repairs the slow and fast corners together, and
the tree is built for clk and DONE with at most 8 sinks a buffer, because Liberty limits the
fanout to 8.

DONE is made inside the block. clkc, the clock gate's output, goes through an inverter
(``done_invert``) and the kit's delay cell (``done_delay``) to the clock of the decision
register, so DONE rises a fixed delay after clkc falls and only in decision cycles. Both cells
are instances in the RTL with these names, so that the co-simulated benches can give them
their Liberty delays from an SDF (``scripts/done_sdf.py``, built into
``build/rtl/sar_ctrl_{slow,typ,fast}.sdf`` by ``make rtl``). ``flow/keep_done_path.tcl`` marks
them dont_touch before floorplan, because the flow would otherwise remove the delay cell as a
spare buffer.

Three clocks are constrained. clk runs at 120 MHz. done is generated from clk's falling edge
on the delay cell's output, so with propagated clocks its latency holds the clock gate, the
inverter, the delay cell and the tree after it. DL is a virtual clock on clk's rising edge
that launches rdy and decision from the detector's capture. They are valid from the latest DL
plus the capture's delay and hold until the next clkc rise. The DL figures come from the
placement bench and the capture's delay from detector_alone, both on the drawn cells.

.. list-table:: Port constraints
   :header-rows: 1

   * - Port
     - Clock
     - Delay (ns)
     - Driver or load
   * - rdy, decision
     - DL
     - 2.82 max (slow), 1.86 (typical) or 1.51 (fast), 0 min
     - sg13g2_inv_1
   * - rst_n
     - clk
     - 1.0 to 2.0
     - sg13g2_buf_4
   * - trk, swp, swn, code, valid, flag, forced
     - clk
     - 0 to 1.25
     - 5 fF
   * - clkc
     - none
     - none
     - 5 fF

The maximum delay is the latest DL after clkc's rise (1.35, 0.72 and 0.52 ns at ss_cold, tt
and ff_hot in the placement bench, extracted, each with 0.1 ns for mismatch), the capture's
delay from DL to rdy (0.95, 0.62 and 0.47 ns, detector_alone on the drawn detector before its
precharge was narrowed; 0.85, 0.56 and 0.41 ns after, so the figures carry that margin) and
0.42 ns because the clock is constrained at 50% duty while at 45% CLKC falls, and DONE comes,
that much earlier. DL is counted from clk's rise, so the clock gate's delay to clkc, about
0.1 ns, is not in the setup margin. Reset is released, and tracking ends, on clock edges in
cycles without a clkc pulse, so the path from rst_n to the DONE registers is false and the
removal check from the clk registers to them is dropped. Their recovery is still timed.
Every timing report carries a derate of 0.95 early and 1.05 late, and clk has an uncertainty of
0.1 ns for setup and 0.05 ns for hold.

The routed DONE reaches its registers 1.07 ns after clkc falls at the slow corner and 0.46 ns
at the fast one (5.62 and 4.79 ns in the reports, clkc falling at 4.55 and 4.33 ns). The tree
under the delay cell has two levels of sg13g2_buf_4, as the SDF has it, so the co-simulated
DONE (1.06 and 0.46 ns from the kit's Liberty) lands within 0.01 ns of the routed one. The switch
lines (swp, swn) follow DONE by the register's clock-to-output, and the tightest setup path is
from those registers to the switch-line outputs.

The figures below come from the flow bench in the whole sign-off run of this version
(``signoff run signoff/barmeta.toml``, 2026-12-26), with OpenROAD 26Q2 and Yosys 0.69. A run takes about 57 s of wall time on one core.

.. list-table:: Flow figures
   :header-rows: 1

   * - Figure
     - Value
     - Note
   * - route_violations
     - 0
     - detailed routing
   * - setup_slack_slow_ns
     - 0.812
     - DONE registers to the switch-line outputs
   * - hold_slack_slow_ns
     - 0.399
     - clk registers that hold their value
   * - setup_slack_fast_ns
     - 1.967
     - DONE registers to the switch-line outputs
   * - hold_slack_fast_ns
     - 0.139
     - clk registers that hold their value
   * - logic_power_uw
     - 229
     - typical corner, DONE counted at 120 MHz
   * - core_area_um2
     - 10048
     - core area; the cells take 4133 um2 (41 %)

rdy and decision reach the DONE registers with 1.43 ns to spare at the slow corner and
2.71 ns at the fast one, with the input delays above. The power assumes a DONE edge in every cycle, whereas the converter
has eight in twelve, and most of it is the registers' clock power in the Liberty.
