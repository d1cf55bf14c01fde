Logic flow
==========

The conversion control (``rtl/sar_ctrl.sv``) is placed and routed by the stock
OpenROAD-flow-scripts flow for ihp-sg13g2. ``bash flow/flow.sh``, from the project root, runs
the flow in ``$SIGNOFF_DIR/orfs`` (``build/flow/orfs`` when it is not set) with one core, and
then times the routed block in its own OpenROAD sessions, one Liberty corner at a time, with
the SPEF that the flow extracted. The flow repairs the slow and fast corners together, and
the tree is built for clk and done with at most 8 sinks a buffer, because Liberty limits the
fanout to 8.

Three clocks are constrained. clk runs at 120 MHz. done is the deadline chain's output, with a
source latency after clk of 2.5 ns at the slow corner and 0.9 ns at the fast one. DL is a
virtual clock 0.5 ns ahead of done, which launches rdy and decision from the detector's
latch. DL leads done by 0.4 ns at worst, so the latch's data is taken as valid 0.1 ns after
DL. It stays valid until clkc falls, 0.1 ns after the falling edge of clk at the earliest.
Each decision is captured by the done edge of its own cycle, so the DL to done paths are
checked on that edge for setup and hold alike.

That leaves 0.4 ns for the input buffer, the bit select and the register's setup, which is
too little at the slow corner (the best routed result was 0.20 ns short). The flow
therefore places a delay cell (``sg13g2_dlygate4sd3_1``) between the done port and its tree.
It adds 0.6 ns at the slow corner and 0.25 ns at the fast one. The other paths clocked by done
have nanoseconds to spare, and the latch's data is held until 1.2 ns after the delayed edge.
With the tree, done reaches its registers about 1.0 ns after the port at the slow corner, and
the DAC lines (swp, swn) move that much later than in the RTL benches.

.. list-table:: Port constraints
   :header-rows: 1

   * - Port
     - Clock
     - Delay (ns)
     - Driver or load
   * - rdy, decision
     - DL
     - 0.1 max, 2.27 min (slow) or 3.87 min (fast)
     - sg13g2_inv_1
   * - done
     - done
     - source latency 2.5 (slow), 0.9 (fast)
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

The detector and the deadline chain drive these ports with inverters smaller than
``sg13g2_inv_1``, which is the nearest cell in the library. Reset is released while the
clock gate holds clkc low, so the path from rst_n to the done registers is false. Every timing
report carries a derate of 0.95 early and 1.05 late, and clk has an uncertainty of 0.1 ns for
setup and 0.05 ns for hold.

The figures below come from the flow bench in the CI run of commit 4b0c1f3 (the same as
earlier runs of ``bash flow/flow.sh`` by hand), with OpenROAD 26Q2 and Yosys 0.69. A run
takes about 63 s of wall time and 64 s of CPU time on one core.

.. list-table:: Flow figures
   :header-rows: 1

   * - Figure
     - Value
     - Note
   * - route_violations
     - 0
     - detailed routing
   * - setup_slack_slow_ns
     - 0.311
     - rdy and decision to the done registers
   * - hold_slack_slow_ns
     - 0.422
     -
   * - setup_slack_fast_ns
     - 0.376
     - rdy and decision to the done registers
   * - hold_slack_fast_ns
     - 0.146
     - clk registers that hold their value
   * - logic_power_uw
     - 461
     - typical corner, done counted at 120 MHz
   * - core_area_um2
     - 10001
     - core area; the cells take 4180 um2 (42 %)

The power assumes a done edge in every cycle, whereas the converter has eight in twelve, and
nearly all of it is the registers' clock power in the Liberty.
