barmeta datasheet
=================

barmeta is an 8-bit, 10 MS/s differential SAR ADC for the I/Q baseband of a low-IF receiver,
on the IHP SG13G2 PDK. It samples on the top plates of a monotonically switched CDAC, decides
with a PMOS-input comparator whose gain holds from 0.45 V down to 2 mV of input common mode,
and never hands the conversion control an undefined bit: each decision ends at a deadline
(DL) that an inverter chain, started by the comparator's own preamp and loaded like the
latch, places a fixed number of latch time constants after the preamp has finished. A
decision not ready by DL is replaced by the default bit (1) and flagged.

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
     - Reference, 0.9 V, from a source of 50 ohm or less; 8 pF of decoupling is inside
   * - vdda, vddd
     - supply
     - 1.2 V (1.08 to 1.32 V)
   * - vss
     - ground
     -
   * - clk
     - digital in
     - 120 MHz, 12 cycles a conversion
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
given below). Cycles 3 to 10 hold one decision each: clkc rises with clk, and the
comparator's preamp integrates until both outputs have crossed the latch's threshold. From
that point the deadline chain counts to DL, and the detector captures whether the latch has
decided (rdy) and which way (bit). DONE follows DL by 0.34 to 0.57 ns, and the conversion
control loads ``rdy ? bit : 1`` on it, so the higher side drops its next capacitor from VREF
to ground. code, forced and flag appear on the rising edge of cycle 11, with valid. The
first frame after reset starts with tracking.

A decision is forced only when its residue is below the residue that just resolves by DL,
0.2 to 1.5 mV over the corners and mismatch, which is well under 1 LSB (7.03 mV), so a
forced bit costs at most 1 LSB and the DAC never sees a mid-rail level. Forced decisions are
expected at code transitions, where the last decision sees a near-zero residue; on a tone
near full scale the model forces one decision in about eleven frames at tt and one in four
at ss_cold, each costing at most 1 LSB.

Electrical characteristics
--------------------------

All figures below come from the CI run of commit e3932d8 (``.ci/run`` on a clean clone,
2026-12-25), unless a row says otherwise. Where both have them, they equal those of the CI
run of 4b0c1f3 except for two placement ranges over samples (tt and ff_hot at 2.3 mV) and
the model's figures of one or two samples, where the trip searches now settle a few uV
elsewhere (doc/ci.rst). The comparator, deadline and detector are their
extracted layouts (capacitance) in every bench; the sampler and the CDAC are schematics, so
a whole-converter figure is from transistors with those two blocks on their schematics.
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
     - 49.27 to 49.34
     - 49.28 to 49.34
     - 49.32 to 49.39
     - model, model
   * - SNDR, the same without mismatch
     - 47 dB
     - 49.38
     - 49.34
     - 49.38
     - model, model
   * - SFDR, the same tone, 4 mismatch samples
     -
     - 67.9 to 69.1
     - 68.0 to 68.9
     - 67.4 to 71.0
     - model, model
   * - ENOB, the same tone
     -
     - 7.89 to 7.90
     - 7.89 to 7.90
     - 7.90 to 7.91
     - model, model
   * - Forced decisions in 4096 frames
     -
     - 357 to 384
     - 992 to 1062
     - 654 to 689
     - model, model
   * - Missing codes over the codes the tone reaches
     -
     - 0
     - 0
     - 0
     - model, model
   * - Largest code difference, model against transistors, 64 frames of 4.84375 MHz
     - 1 LSB
     - 1 (one frame differs)
     -
     -
     - transistors and model, tone
   * - SNDR and SFDR of that 64-frame record (information)
     -
     - 50.97, 57.53 dB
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
     - 90.6
     - 81.7
     - 91.7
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
     - 104.3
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
     - 53.2, 54.4; 45.5, 46.1
     -
     - extracted, tau
   * - Trip-point shift from 0.45 V to 2.3 mV, 10 samples
     - 3.5 mV
     - 0.10 to 1.00
     - 0.01 to 1.34
     - 0.15 to 1.00
     - extracted, offset
   * - Offset sigma, 30 samples (stretch)
     - 3 mV
     - 2.27
     -
     -
     - extracted, offset
   * - Residue resolving by DL at 0.45 V, above and below the trip
     - 0.1 to 1.5 mV
     - 0.28, 0.22
     - 0.53, 0.47
     - 0.53, 0.41
     - extracted, placement
   * - The same over 10 samples
     - 0.1 to 1.5 mV
     - 0.17 to 0.47
     - 0.32 to 0.89
     - 0.28 to 0.89
     - extracted, placement
   * - Residue resolving by DL at 55 mV, above and below
     - 0.1 to 1.5 mV
     - 0.32, 0.28
     - 0.89, 0.78
     - 0.61, 0.53
     - extracted, placement
   * - The same over 10 samples
     - 0.1 to 1.5 mV
     - 0.19 to 0.53
     - 0.61 to 1.31
     - 0.36 to 1.01
     - extracted, placement
   * - Residue resolving by DL at 2.3 mV, above and below
     - 0.1 to 1.5 mV
     - 0.36, 0.32
     - 1.01, 0.89
     - 0.69, 0.61
     - extracted, placement
   * - The same over 10 samples
     - 0.1 to 1.5 mV
     - 0.22 to 0.61
     - 0.61 to 1.48
     - 0.41 to 1.15
     - extracted, placement
   * - Residue resolving by DL in the model, first and last decision
     - 0.02 to 7.03 mV
     - 0.25, 0.34
     - 0.50, 0.95
     - 0.47, 0.65
     - model, model
   * - DL after CLKC: MSB at +1 LSB; full scale either sign
     - 2 ns
     - 0.91; 0.73
     - 1.68; 1.08
     - 0.64; 0.55
     - extracted, placement
   * - DONE after DL
     -
     - 0.42
     - 0.57
     - 0.34
     - extracted, placement
   * - MSB trip bracket; MSB forced at the trip; decisions in the trip frame; code error; MSB forced at +1 LSB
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
     - 0.37
     - 0.31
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
DONE-clocked register. A latch edge that lands near the capture's boundary (the latest edge
still captured as ready) leaves rdy or bit hanging, and the capture regenerates it with its
own time constant tau_c. The capture bench times the settling of rdy and bit (the last time
either lies between 10% and 90% of vdd) for latch edges 10 ps, 1 ps and 100 fs before and
after the boundary, fits ``t = c - tau_c ln(d)`` on each side, and counts a register input
in transition when that settling passes the start of the register's setup window. The band
of edge times that does so is ``exp((c - t_w) / tau_c)`` on each side, with
``t_w = t_DONE - t_setup``; it is far too narrow to sweep, so it comes from the fit. Each
band holds residues of width ``band r_b / tau`` at the residue r_b whose edge lands on the
boundary, and the mean time between events is

``MTBF = 1 / (f_s p sum(band_i r_b,i / tau))``

with f_s = 10 MS/s and p = 255 / 1.8 V, the density at zero residue summed over the eight
decisions for inputs spread evenly over full scale (decision k sees a residue spread over
1.8 V / 2^(k-1)).

.. list-table:: Inputs of the mean time and where they come from
   :header-rows: 1
   :widths: 22 78

   * - Input
     - Source
   * - tau, r_b
     - the comparator, deadline and detector at the last decision's common mode (2.3 mV),
       which resolves the largest residue by DL: trip point by bisection, tau from the latch
       edges at 2 mV and 0.25 mV, r_b from the edge shift that reaches the boundary. Using it
       for all eight decisions overstates the rate.
   * - tau_c, c, boundary
     - the detector alone, driven by the recorded latch outputs and DL of a 2 mV decision,
       moved in time; side n swaps the outputs. In a mismatch sample the detector alone
       draws its own mismatch, so the capture's and the latch's figures are two draws.
   * - t_setup
     - the kit's Liberty for sg13g2_dfrbp_1 (pin D against CLK) at the matching corner
       (slow_1p08V_125C, typ_1p20V_25C, fast_1p32V_m40C), the larger of its rise and fall
       constraint at the measured transitions of rdy and DONE. DONE is taken at the analog
       pin, ahead of the routed logic's delay cell, which leaves the band wider than on
       silicon.

.. list-table:: Capture of today's detector (capture bench, extracted, CI run of e3932d8)
   :header-rows: 1
   :widths: 40 10 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Capture time constant tau_c, p and n side
     -
     - 69.3, 61.5 ps
     - 245.0, 234.4 ps
     - 36.0, 31.2 ps
   * - Latch tau at 2.3 mV
     -
     - 25.9 ps
     - 53.2 ps
     - 18.7 ps
   * - DONE after DL; register setup
     -
     - 417, 116 ps
     - 568, 198 ps
     - 338, 74 ps
   * - Boundary after DL, p side; r_b, p and n side
     -
     - -89 ps; 0.37, 0.29 mV
     - -178 ps; 0.85, 0.72 mV
     - -56 ps; 0.72, 0.55 mV
   * - Band of edge times, both sides
     -
     - 10^-10.56 s
     - 10^-10.28 s
     - 10^-11.42 s
   * - Mean time between register inputs in transition
     - 10^3 years
     - 10^-13.21 years (one conversion in 19)
     - 10^-13.54 years (one in 9)
     - 10^-12.79 years (one in 51)
   * - The same over 10 mismatch samples
     - 10^3 years
     -
     - 10^-13.68 to 10^-13.37 years
     -

On the ready side of each capture the swept edges (10 ps, 1 ps and 100 fs from the
boundary) still settle after the window has started, so the band is seen in the sweep itself
(band_swept = 2) as well as in the fit; the unready side never leaves its rail. A capture that
meets the row will have its band from the fit alone.

Today's capture misses the row at every corner: a precharged node cut at DL and a weak hold
loop barely regenerate, most of all at ss, 1.08 V and -40 C, where the minimum-length
thresholds add up to more than the supply. The rows stand in signoff/pending, with the
attempts at a regenerating capture in doc/failures.rst. Either value of a hanging rdy costs
at most 1 LSB (the residue is below r_b), so no converter row fails on it.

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
     - 0.311, 0.422
     - routed, flow
   * - Setup and hold slack, fast corner, 5% derate
     - 0 ns
     - 0.376, 0.146
     - routed, flow
   * - Power at 120 MHz, typical Liberty corner
     -
     - 461 uW
     - routed, flow
   * - Core area (cells 4180 um2)
     -
     - 10001 um2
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
   * - DL after CLKC, DONE after DL, residue resolving by DL, at 0.45 V and 2.3 mV
     - placement bench
     - DL 0.91 and 0.78, 1.68 and 1.16, 0.64 and 0.58 ns; residue as in the table above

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
     - 43.23 x 6.37
     - 275.4
     - one row; the start gate's two NMOS in one orientation, chain stages alike
   * - detector
     - 24.89 x 7.24
     - 180.1
     - one row; the two captures mirror images about the centre line
   * - sar_ctrl (routed, stock flow)
     - core
     - 10001
     - cells 4180 um2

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
     - 80.9
     - convert bench, whole frames after the first (transistors)
   * - VREF, CDAC switching and decoupling
     - 23.4
     - convert bench
   * - Analog supply and reference, total
     - 104.3
     - convert bench
   * - of which deadline; detector
     - 11.8; 8.1
     - placement bench, one decision's energy at 80 M decisions a second
   * - of which both samplers
     - 7.8
     - sampler bench
   * - of which comparator and CDAC drivers
     - about 53
     - the remainder of VDDA, not measured alone
   * - Conversion control
     - 461
     - flow, typical Liberty corner, done counted in every cycle

The figure of merit P / (2^ENOB fs) with the analog power and the logic's (565.8 uW) and the
model's worst ENOB at tt (7.89) is 239 fJ a conversion step; with the analog power alone it is
44 fJ. The logic's figure is the flow's estimate, which counts a done edge in every clock
cycle where the converter has eight in twelve, and is nearly all the registers' clock power.

Open items
----------

signoff/pending lists what is still open:

- tau-budget: the plan's 40 ps latch tau at ss, 1.08 V and -40 C is not reached; 54.4 ps
  extracted meets the 60 ps row (three recorded attempts in doc/failures.rst).
- layout-core: the comparator, deadline and detector are drawn and extracted one by one, not
  yet placed as one core; the sampler and CDAC are not drawn.
- routed-done: the routed conversion control delays done by a delay cell (0.6 ns slow), so
  the DAC moves later on silicon than in the co-simulated benches, which run the RTL. A
  convert run with DONE a further 1.0 ns late kept 0 LSB error at ss_cold and tt.
- ci-budget: CI takes more CPU time than its aim (doc/ci.rst).
- placement-margin: over 30 samples a corner every resolving residue is inside 0.1 to
  1.5 mV, but the three-sigma band is not (doc/placement_stats.rst).
- capture_mtbf, capture-regenerating: the capture hands the register rdy or bit in
  transition far more often than once in 1000 years (see Capture and the register).

In reset clkc stays high until the next falling edge of clk if reset is asserted while it is
high, because the clock gate keeps its enable; it is low from that edge on.
