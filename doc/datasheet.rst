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
decided (rdy) and which way (bit). DONE follows DL by 0.4 to 0.6 ns, and the conversion
control loads ``rdy ? bit : 1`` on it, so the higher side drops its next capacitor from VREF
to ground. code, forced and flag appear on the rising edge of cycle 11, with valid. The
first frame after reset starts with tracking.

A decision is forced only when its residue is below the residue that just resolves by DL,
0.2 to 1.5 mV over the corners and mismatch, which is well under 1 LSB (7.03 mV), so a
forced bit costs at most 1 LSB and the DAC never sees a mid-rail level. Forced decisions are
expected at code transitions, where the last decision sees a near-zero residue; the model
forces about one decision in twelve frames of a full-scale tone.

Electrical characteristics
--------------------------

RESULTS_TABLES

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

MODEL_TABLE

Layout
------

The comparator, deadline and detector are drawn by KLayout scripts (layout/) from the kit's
PCells, pass the kit's DRC and LVS, and their extracted netlists (capacitance) stand in for
the schematics in every bench. The sampler and the CDAC are schematics.

LAYOUT_TABLE

.. image:: comparator_layout.png

.. image:: deadline_layout.png

.. image:: detector_layout.png

Power and figure of merit
-------------------------

POWER_TABLE

Open items
----------

OPEN_ITEMS
