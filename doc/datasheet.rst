barmeta datasheet
=================

barmeta is an 8-bit, 10 MS/s differential SAR ADC for the I/Q baseband of a low-IF receiver,
on the IHP SG13G2 PDK. It samples on the top plates of a monotonically switched CDAC, decides
with a PMOS-input comparator whose gain holds from 0.45 V down to 2 mV of input common mode,
and never hands the conversion control an undefined bit: each decision ends at a deadline
(DL) that an inverter chain, started by the comparator's own preamp and loaded like the
latch, places a fixed number of latch time constants after the preamp has finished. A
decision not ready by DL is replaced by the default bit (1) and flagged. What the detector
captures in a short window after DL regenerates in a latch of its own and is held until the
next evaluation, so the register, clocked a delay after CLKC's fall, takes a settled level.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 60

   * - Pin
     - Type
     - Function
   * - vinp, vinn
     - analog in
     - Differential input, 0 to 0.9 V each, common mode 0.45 V; full scale 1.8 Vppd
   * - vref
     - analog in
     - Reference, 0.9 V, from a source of 50 ohm or less; 1 pF of decoupling is inside
   * - vdda, vddd
     - supply
     - 1.2 V (1.08 to 1.32 V)
   * - vss
     - ground
     -
   * - clk
     - digital in
     - 120 MHz, 12 cycles a conversion, duty cycle 45 to 55%
   * - rst_n
     - digital in
     - Asynchronous reset, active low; puts the converter in hold (trk low, clkc low, every
       switch line high)
   * - code[7:0]
     - digital out
     - Result, offset binary, valid while valid is high
   * - valid
     - digital out
     - High for one clock cycle, the output cycle of each frame
   * - forced[7:0]
     - digital out
     - Each decision that was not ready by DL and took the default bit (bit 7 is the MSB)
   * - flag
     - digital out
     - OR of forced[7:0] for the frame

Conversion
----------

A frame is 12 cycles of clk. Tracking runs from the falling edge of cycle 11 to the falling
edge of cycle 2, and the hold instant is that falling edge of clk (the sampler's lag is
given below). Cycles 3 to 10 hold one decision each. clkc rises with clk, and the
comparator's preamp integrates until both outputs have crossed the latch's threshold. From
that point the deadline counts one latch-like stage to DL, and the detector opens a window
one more stage long, in which the ready condition (one latch output high and the other
clearly low) steers a regenerating latch for each side. From the window's end those latches
decide on their own and hold rdy and bit until the next evaluation clears them. clkc falls
at mid-cycle and resets the comparator and the deadline, not the captures. The conversion
control makes DONE from that fall through an inverter and the kit's delay cell
(sg13g2_dlygate4sd3_1), and loads ``rdy ? bit : 1`` on it, so the higher side drops its next
capacitor from VREF to ground, which settles before the next clkc. code, forced and flag
appear on the rising edge of cycle 11, with valid. The first frame after reset starts with
tracking.

The clock's duty cycle is a requirement, 45 to 55%. Its high phase holds the comparator's
decision, DL and the capture's window; DONE comes a fixed delay after its fall, so a shorter
high phase leaves the capture less time before the register takes it, and a longer one
leaves the DAC less time before the next decision. Each 1% moves CLKC's fall by 83 ps. The
capture is judged at 45% and the DAC at 55%.

.. list-table:: One decision cycle (CLKC's rise at 0)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event
     - tt
     - ss_cold
     - ff_hot
   * - DL, latest (MSB, 1 LSB above the trip point)
     - 0.72 ns
     - 1.35 ns
     - 0.53 ns
   * - Capture's boundary after DL
     - 122 ps (4.8 latch tau)
     - 210 ps (4.1 latch tau)
     - 68 ps (3.6 latch tau)
   * - CLKC's fall, 45 / 50 / 55% duty
     - 3.75 / 4.17 / 4.58 ns
     - 3.75 / 4.17 / 4.58 ns
     - 3.75 / 4.17 / 4.58 ns
   * - DONE after CLKC's fall (inverter, delay cell, two tree buffers; kit's Liberty, at
       ss_cold the slow Liberty at 125 C)
     - 0.67 ns
     - 1.06 ns
     - 0.46 ns
   * - Switch line after CLKC's fall (DONE and the register's clock-to-output; at ss_cold
       the slow Liberty at 125 C)
     - 0.92 ns
     - 1.45 ns
     - 0.61 ns
   * - MSB-1 step within 0.25 LSB, after the switch line
     - 1.36 ns
     - 1.73 ns
     - 1.15 ns
   * - Time to spare before the next CLKC at 55% duty (row dac_settle_margin, 0.5 ns)
     - 1.47 ns
     - 0.57 ns
     - 1.98 ns

.. image:: decision_cycle.png
   :alt: One decision cycle at tt and ss_cold

DL and the boundary come from the placement and capture benches (comparator, deadline and
detector extracted), the step's settling and the time to spare from the dac_settle bench
(sampler and CDAC schematics), and DONE and the switch line from the kit's Liberty, all in
the whole sign-off run of commit 2ee4876. The plot is the MSB cycle of the metastability
bench's +1 LSB frame in the same run (``scripts/plot_cycle.py``), whose clock has a 50%
duty: rdy has settled long before DONE, and the top plates' difference is within 0.25 LSB
well before the next CLKC.

A decision is forced only when its residue is below the residue that just resolves by DL,
0.06 to 1.15 mV over the corners and ten mismatch samples (three rows have samples below
their 0.1 mV floor, signoff/pending), which is well under 1 LSB (7.03 mV), so a forced bit
costs at most 1 LSB and the DAC never sees a mid-rail level. Forced decisions are expected
at code transitions, where the last decision sees a near-zero residue; on a tone near full
scale the model forces one decision in about fourteen frames at tt, twelve at ss_cold and
four at ff_hot, each costing at most 1 LSB.

Electrical characteristics
--------------------------

All figures below come from the whole sign-off run of commit 2ee4876 (``signoff run
signoff/barmeta.toml`` on its tree, 2026-12-26), unless a row says otherwise. That run ended
FAIL only on its list of open items: it still held the two capture rows, which it met, and
not the three placement rows over samples that it missed, as signoff/pending now does; the
CI run of 75a0555 gave every figure the same and ended OPEN on those three rows alone. The
comparator, deadline and detector are their extracted layouts (capacitance) in every bench;
the sampler and the CDAC are schematics, so a whole-converter figure is from transistors
with those two blocks on their schematics.
Model figures come from the model with its parameters from block runs at the same corner.
Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V,
85 C, passives bcs). A range is least to greatest over fixed-seed mismatch samples.

.. list-table:: Converter
   :header-rows: 1
   :widths: 40 10 12 12 12 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source, bench
   * - SNDR, 4.949 MHz at -0.5 dBFS, 4 mismatch samples
     - 47 dB (48.5 stretch)
     - 49.32 to 49.37
     - 49.24 to 49.36
     - 49.32 to 49.37
     - model, model
   * - SNDR, the same without mismatch
     - 47 dB
     - 49.39
     - 49.36
     - 49.37
     - model, model
   * - SFDR, the same tone, 4 mismatch samples
     -
     - 68.5 to 70.2
     - 67.5 to 70.4
     - 67.3 to 70.3
     - model, model
   * - ENOB, the same tone
     -
     - 7.90 to 7.91
     - 7.89 to 7.91
     - 7.90 to 7.91
     - model, model
   * - Forced decisions in 4096 frames
     -
     - 264 to 283
     - 354 to 391
     - 995 to 1028
     - model, model
   * - Missing codes over the codes the tone reaches
     -
     - 0
     - 0
     - 0
     - model, model
   * - Largest code difference, model against transistors, 64 frames of 4.84375 MHz
     - 1 LSB
     - 1 (five frames differ)
     -
     -
     - transistors and model, tone
   * - SNDR and SFDR of that 64-frame record (information)
     -
     - 48.98, 57.83 dB
     -
     -
     - transistors, tone
   * - Code error over 19 held levels (codes 1 to 254)
     - 1 LSB
     - 0
     - 0
     - 0
     - transistors, convert
   * - Code error of the first frame after the supply ramp
     - 1 LSB
     - 0
     - 0
     - 0
     - transistors, convert
   * - Forced decisions over the held levels
     - 0
     - 0
     - 0
     - 0
     - transistors, convert
   * - Sampler SFDR, 4.84375 MHz full scale, 64 held samples
     - 60 dB
     - 90.9
     - 81.6
     - 92.4
     - schematic, sampler
   * - Full scale from the CDAC's bit steps
     - 1.80 to 1.81 Vppd
     - 1.8032
     - 1.8038
     - 1.8021
     - schematic, cdac
   * - Worst bit-weight error against the bits below it (DNL at its transition)
     - 0.5 LSB
     - 0.009 (0.015 to 0.038 over 4 samples)
     - 0.012
     - 0.027
     - schematic, cdac
   * - Analog supply and reference power at 10 MS/s
     - 120 uW
     - 112.7
     -
     -
     - transistors, convert

.. list-table:: Comparator, deadline and detector
   :header-rows: 1
   :widths: 40 10 12 12 12 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source, bench
   * - Input-referred noise, .noise estimate, worst of the eight decisions' common modes
     - 1.2 mV rms
     - 0.31
     - 0.24
     - 0.35
     - extracted, comp_noise
   * - Latch tau at 0.45 V and 2.3 mV, ss at -40 C and at 85 C
     - 60 ps
     -
     - 53.1, 54.4; 45.9, 45.5
     -
     - extracted, tau
   * - Trip-point shift from 0.45 V to 2.3 mV, 10 samples
     - 3.5 mV
     - 0.06 to 1.08
     - 0.004 to 1.29
     - 0.10 to 1.09
     - extracted, offset
   * - Offset sigma, 30 samples (stretch)
     - 3 mV
     - 2.33
     -
     -
     - extracted, offset
   * - Residue resolving by DL at 0.45 V, above and below the trip
     - 0.1 to 1.5 mV
     - 0.17, 0.22
     - 0.17, 0.19
     - 0.69, 0.78
     - extracted, placement
   * - The same over 10 samples
     - 0.1 to 1.5 mV
     - 0.08 to 0.28 (one sample below)
     - 0.06 to 0.25 (three below)
     - 0.41 to 0.89
     - extracted, placement
   * - Residue resolving by DL at 55 mV, above and below
     - 0.1 to 1.5 mV
     - 0.22, 0.25
     - 0.28, 0.32
     - 0.78, 0.89
     - extracted, placement
   * - The same over 10 samples
     - 0.1 to 1.5 mV
     - 0.09 to 0.28 (one below)
     - 0.09 to 0.41 (one below)
     - 0.47 to 1.01
     - extracted, placement
   * - Residue resolving by DL at 2.3 mV, above and below
     - 0.1 to 1.5 mV
     - 0.25, 0.28
     - 0.32, 0.36
     - 0.89, 1.01
     - extracted, placement
   * - The same over 10 samples
     - 0.1 to 1.5 mV
     - 0.10 to 0.32
     - 0.11 to 0.47
     - 0.53 to 1.15
     - extracted, placement
   * - Residue resolving by DL in the model, first and last decision
     - 0.02 to 7.03 mV
     - 0.19, 0.26
     - 0.18, 0.34
     - 0.73, 0.95
     - model, model
   * - DL after CLKC: MSB at +1 LSB; full scale either sign
     - 2 ns
     - 0.72; 0.55
     - 1.35; 0.76
     - 0.53; 0.44
     - extracted, placement
   * - DONE after DL at 45% duty (MSB at +1 LSB)
     -
     - 3.70
     - 3.45
     - 3.68
     - extracted, capture
   * - MSB trip bracket; MSB forced at the trip; decisions in the trip frame; code error; MSB
       forced at +1 LSB
     - 20 uV; 1; 8; 1 LSB; 0
     - 13.7; 1; 8; 0; 0
     - 13.7; 1; 8; 0; 0
     - 13.7; 1; 8; 0; 0
     - transistors, metastability
   * - The same over 4 samples at tt
     - as above
     - 13.7; 1; 8; 0; 0
     -
     -
     - transistors, metastability
   * - Outputs left set after clkc at mid-rail, wrong decision after it
     - 0
     - 0
     - 0
     - 0
     - extracted, midrail
   * - Tail bias at the first MSB decision against the last
     - 5 mV
     - 0.36
     - 0.30
     - 0.35
     - transistors, convert

The metastability rows read forced[7], the MSB decision's own forced bit. At the trip point
plus 1 LSB the input sits on the 128/129 code transition, so the last decision is forced and
the flag pin is high in that frame (tt: code 129, forced 00000001). The flag pin stays low
with no residue near a threshold, as the convert bench shows at the code centres (no forced
decision over its 19 levels). forced_residue guards those levels: with convert_forced met it
can only fail if a later change forces a held level with a residue above 1 LSB. The cost of a
forced bit on transistors is shown at the MSB by the metastability bench's code error.

Capture and the register
~~~~~~~~~~~~~~~~~~~~~~~~

The detector's capture is the first stage of a synchroniser whose second is the
DONE-clocked register. Each side's capture is a current-mode latch: from DL until one
latch-like stage later, the ready condition and its complement steer a pair on a two-device
tail (one gate on DL, one on the stage's output) into its two nodes, held up by a weak
precharge and PMOS loads, and as the window closes a cross-coupled NMOS pair on its own tail
takes over. The steering leaves the pulled node about 60 mV below the other when the tails
come on at ss_cold (170 mV at its lowest), and in none of 60 mismatch draws at each corner
did an absent condition set a capture or a present one fail to (the detector alone, drawn
and extracted, on recorded latch edges; doc/failures.rst). The loads go off once either node is clearly low, and weak cross PMOS hold
the result with no current until the next evaluation clears it. A latch edge that lands near
the capture's boundary (the latest edge still captured as ready) leaves the capture near
balance, and it regenerates with its own time constant tau_c. The capture bench times the
settling of rdy and bit (the last time either lies between 10% and 90% of vdd) for latch
edges 10 ps, 1 ps and 100 fs before and after the boundary, fits ``t = c - tau_c ln(d)`` on
each side, and counts a register input in transition when that settling passes the start of
the register's setup window. The band of edge times that does so is ``exp((c - t_w) / tau_c)``
on each side, with ``t_w = t_DONE - t_setup``; it is far too narrow to sweep, so it comes from
the fit. A run still moving when its record ends, 0.2 ns after DONE, has hung: its side's band
is then taken as at least that run's distance from the boundary, whatever the fit gives, so a
capture that hangs fails the row. Each band holds residues of width ``band r_b / tau`` at the
residue r_b whose edge lands on the boundary, and the mean time between events is

``MTBF = 1 / (f_s p sum(band_i r_b,i / tau))``

with f_s = 10 MS/s and p = 255 / 1.8 V, the density at zero residue summed over the eight
decisions for inputs spread evenly over full scale (decision k sees a residue spread over
1.8 V / 2^(k-1)).

.. list-table:: Inputs of the mean time and where they come from
   :header-rows: 1
   :widths: 22 78

   * - Input
     - Source
   * - tau, r_b, DL
     - the comparator, deadline and detector at the MSB's common mode (0.45 V), whose DL comes
       latest and so leaves the capture the least time: trip point by bisection, tau from
       the latch edges at 2 mV and 0.25 mV, r_b from the edge shift that reaches the
       boundary. Using it for all eight decisions overstates the rate for the later ones,
       whose DL comes earlier. CLKC is an ideal edge here. Driven by the clock gate, as in
       the converter, DL comes later after CLKC's rise at ss_cold.
   * - tau_c, c, boundary
     - the detector alone, driven by the recorded latch outputs and DL of a 2 mV decision,
       the latch's edge moved in time and its reset after CLKC's fall left in place; side n
       swaps the outputs. In a mismatch sample the detector alone draws its own mismatch, so
       the capture's and the latch's figures are two draws.
   * - t_DONE
     - CLKC's fall at 45% duty, the shortest high phase the clock may have, plus the logic's
       DONE path from the kit's Liberty nearest the corner (slow_1p08V_125C,
       typ_1p20V_25C, fast_1p32V_m40C): an inverter, sg13g2_dlygate4sd3_1 and two levels of
       clock-tree buffers, 1.06, 0.67 and 0.46 ns. The kit has no slow Liberty at -40 C, and
       DONE's cells are faster there than at 125 C, so at ss_cold DONE comes earlier than
       this. The 50% and 55% figures move the window by 0.42 and 0.83 ns on the same runs.
   * - t_setup
     - the kit's Liberty for sg13g2_dfrbp_1 (pin D against CLK) nearest the corner, the
       larger of its rise and fall constraint at the measured transition of rdy and DONE's
       transition from the Liberty. The multiplexer between rdy and the register's D pin is
       not counted.

.. list-table:: The capture at 45% clock duty, extracted (capture bench); the capture it replaced in the CI run of e3932d8 in the last row
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Latch tau at 0.45 V
     -
     - 25.6 ps
     - 51.1 ps
     - 18.6 ps
   * - Capture's time constant tau_c, the slower side
     -
     - 34.6 ps
     - 48.5 ps (46.4 to 49.6 over 10 samples)
     - 27.1 ps
   * - Boundary after DL, p and n side
     -
     - 123, 121 ps
     - 211, 208 ps (200 to 245)
     - 68, 67 ps
   * - The same in latch tau
     -
     - 4.8, 4.7
     - 4.1, 4.1 (3.8 to 4.7)
     - 3.7, 3.6
   * - DONE after DL; the register's setup
     -
     - 3.70 ns; 120 ps
     - 3.45 ns; 203 ps
     - 3.68 ns; 78 ps
   * - Runs still moving at the end of their record
     - 0
     - 0
     - 0 (0 in every sample)
     - 0
   * - Mean time between register inputs in transition (rows capture_mtbf,
       capture_mtbf_mismatch)
     - 10^3 years
     - 10^23.0
     - 10^6.0 (10^5.6 to 10^6.4), the capture bench's upper bound
     - 10^36.2
   * - The same at 50% and 55% duty (information)
     -
     - 10^28.2, 10^33.5
     - 10^9.8, 10^13.5
     - 10^42.9, 10^49.6
   * - Before: tau_c; mean time (precharged capture, CI run of e3932d8)
     - 10^3 years
     - 69 ps; 10^-13.2
     - 245 ps; 10^-13.5
     - 36 ps; 10^-12.8

The ss_cold mean time is an upper bound for the reasons under t_DONE and tau, r_b, DL above:
with DONE's cells at -40 C and CLKC from the clock gate, the ss_cold mean time at 45% duty
was seen failing the 10^3-year row.

.. list-table:: Conversion control
   :header-rows: 1
   :widths: 50 12 14 24

   * - Figure
     - Limit
     - Value
     - Source, bench
   * - Failures of the self-checking bench (every code, forced decisions, reset, valid)
     - 0
     - 0
     - RTL around the model, logic
   * - Output bits unknown after reset
     - 0
     - 0
     - RTL, logic
   * - Routing violations
     - 0
     - 0
     - routed, flow
   * - Setup and hold slack, slow corner, 5% derate
     - 0 ns
     - 0.812, 0.399
     - routed, flow
   * - Setup and hold slack, fast corner, 5% derate
     - 0 ns
     - 1.967, 0.139
     - routed, flow
   * - Power at 120 MHz, typical Liberty corner
     -
     - 229 uW
     - routed, flow
   * - Core area (cells 4133 um2)
     -
     - 10048 um2
     - routed, flow

Spectra
-------

The model converts 4096 frames of a tone at bin 2027 (4.949 MHz) at -0.5 dBFS, with every
parameter from block runs at the same corner and mismatch sample (model bench). The
transistor record is the whole converter at tt converting 64 frames of the 4.84375 MHz
full-scale tone, and the model converts the same 64 samples (tone bench).

.. image:: spectrum_model.png

.. image:: tone_record.png

Deadline placement
------------------

.. image:: placement.png

The residue that just resolves by DL, at the first, a middle and the last decision's common
mode, both signs, nominal (points) and over 10 mismatch samples (bars), and DL after CLKC
with the MSB input and with full-scale inputs.

The model
---------

model/barmeta_model.sv models the samplers, CDACs, comparator, deadline and detector in
SystemVerilog reals, and runs in Icarus around rtl/sar_ctrl.sv itself. bench/model_sndr.py
runs the block benches at the corner and sample, writes the parameter file and runs the
model. Noise, timing, deadline and sampler are simulated once for each corner without
mismatch and shared by its samples; the offsets and the CDAC steps are simulated for each
sample.

.. list-table:: Model parameters and where they come from (values at tt, ss_cold, ff_hot)
   :header-rows: 1
   :widths: 22 30 48

   * - Parameter
     - Block run
     - Values
   * - Sampler gain, lag, lag's growth with the swing squared, offset
     - sampler bench, fitted to the 64 held samples as 2 g u - 2 (lag + kappa u^2) du/dt +
       offset (worst residual 28, 95, 16 uV)
     - gain 0.9985, 0.9977, 0.9987; lag 1.03, 1.35, 0.87 ns
   * - Sampled capacitance (kT/C) and temperature
     - cdac bench (.ac of one top plate); the corner
     - 5.12, 5.61, 4.62 pF
   * - Bit steps of each half
     - cdac bench, each sample
     - MSB 450.8, 450.9, 450.6 mV; unit 7.04, 7.05, 7.02 mV (nominal)
   * - Trip point at each decision's common mode (0.45 V to 2.3 mV)
     - offset bench, eight common modes, each sample
     - -0.17 to -0.10 mV, -0.23 to -0.12 mV, -0.15 to -0.10 mV (nominal)
   * - Noise at each decision's common mode
     - comp_noise bench (.noise estimate)
     - 0.28 to 0.31, 0.21 to 0.24, 0.33 to 0.35 mV rms
   * - t0 (decision time at V1 = 1 mV) and tau, at 0.45 V and 2.3 mV
     - tau bench
     - t0 0.79 and 0.67, 1.47 and 0.98, 0.58 and 0.53 ns; tau 25.9, 53.2 to 54.4, 19.4 ps
   * - DL after CLKC and residue resolving by DL, at 0.45 V and 2.3 mV
     - placement bench
     - DL 0.72 and 0.60, 1.35 and 0.84, 0.53 and 0.47 ns; residue as in the table above

Between the measured common modes the trip point and the noise follow straight lines, and
the timing follows a straight line in the logarithm of the common mode. A decision is
captured when its decision time, ``t0 + tau ln(V1/|r|)``, is no later than that of the residue
that just resolves by DL, so the model's resolving residue is the placement bench's.
An unready decision leaves rdy low and the bit unknown, and sar_ctrl loads the default.

Layout
------

The comparator, deadline and detector are drawn by KLayout scripts (layout/) from the kit's
PCells, pass the kit's DRC and LVS, and their extracted netlists (capacitance) stand in for
the schematics in every bench. The sampler and the CDAC are schematics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Matching
   * - comparator
     - 30.86 x 37.61
     - 1160.6
     - input pair common-centroid in two columns with dummies, latch inputs interdigitated
       with dummies, matched devices in one orientation
   * - deadline
     - 17.71 x 6.37
     - 112.8
     - one row; the start gate's two NMOS in one orientation
   * - detector
     - 26.31 x 16.16
     - 425.2
     - two rows; the two captures mirror images about the centre line, each with its set
       inverters beside it, and the two conditions above them mirrored the same way
   * - sar_ctrl (routed, stock flow)
     - core
     - 10048
     - cells 4133 um2

The sampler and CDAC are not drawn yet, so the converter's total area is not given.

.. image:: comparator_layout.png

.. image:: deadline_layout.png

.. image:: detector_layout.png

Power and figure of merit
-------------------------

.. list-table:: Power at tt, 10 MS/s
   :header-rows: 1
   :widths: 40 14 46

   * - Part
     - Power (uW)
     - Source
   * - VDDA, analog blocks
     - 89.0
     - convert bench, whole frames after the first (transistors)
   * - VREF, CDAC switching and decoupling
     - 23.7
     - convert bench
   * - Analog supply and reference, total
     - 112.7
     - convert bench
   * - of which deadline; detector
     - 7.8; 19.9
     - placement bench, one MSB decision's energy at 80 M decisions a second
   * - of which both samplers
     - 7.8
     - sampler bench (CI run of e3932d8; the sampler has not changed since)
   * - of which comparator and CDAC drivers
     - about 54
     - the remainder of VDDA, not measured alone
   * - Conversion control
     - 229
     - flow, typical Liberty corner, DONE counted in every cycle

The detector draws 19.9 uW, where the capture it replaced drew 8.1: each capture is a latch
with its own tail, its steering pair on a 2 um tail, and loads on until it splits. The
figure of merit P / (2^ENOB fs) with the analog power and the logic's (341.5 uW) and the
model's worst ENOB at tt (7.90) is 143 fJ a conversion step; with the analog power alone it
is 47 fJ. The logic's figure is the flow's estimate, which counts a DONE edge in every clock
cycle where the converter has eight in twelve, and is nearly all the registers' clock power.

Open items
----------

signoff/pending lists what is still open:

- tau-budget: the plan's 40 ps latch tau at ss, 1.08 V and -40 C is not reached; 54.4 ps
  extracted meets the 60 ps row (three recorded attempts in doc/failures.rst).
- layout-core: the comparator, deadline and detector are drawn and extracted one by one, not
  yet placed as one core; the sampler and CDAC are not drawn.
- routed-done: the co-simulated benches run the RTL with DONE's delay from an SDF of the
  kit's Liberty, within 0.01 ns of the routed DONE, but the routed netlist itself is not
  co-simulated.
- ci-budget: CI takes more CPU time than its aim (doc/ci.rst).
- placement-margin and three placement rows over samples: the residue resolving by DL is
  about three times higher at ff_hot than at tt and ss_cold, so over ten samples a corner it
  spans 0.06 to 1.15 mV, and three rows have samples below 0.1 mV. Over 30 samples a corner
  (doc/placement_stats.rst) it spans 0.061 to 1.69 mV.

In reset clkc stays high until the next falling edge of clk if reset is asserted while it is
high, because the clock gate keeps its enable; it is low from that edge on.
