Design review
=============

The plan was reviewed before design work from the requirements and the plan alone, and
reviewed again later from the same documents. Each finding below was worked as a concrete
case. The table keeps the failing case, its severity, the fix, and the bench or run that
covers it. A run that is not built yet is named as pending, and stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A replica preamp inside the deadline, biased from a supply, does not follow the real
       preamp, whose integration time moves 3 to 6 times between the MSB and the LSB common
       mode. Set for the LSB, the MSB at ss_cold finishes 5 to 11 tau after DL, so MSB
       residues below about 60 mV are forced and a level at code 120.5 converts 7.5 LSB off.
     - Serious
     - The deadline chain starts from the comparator's own preamp outputs (prep, pren)
       crossing the latch's threshold, so only the latch and the capture are replicated.
     - tau bench at the MSB and LSB common modes; metastability and convert benches at every
       corner; the crossing fast and hot at 1.08 V (ff_hot_low) is run by make crossings and
       recorded in doc/crossings.rst.
   * - R2
     - A standard-cell mux and flop clocked by DL spend 5 to 8 tau of the window, varying by
       corner, so at typical only residues above about 250 mV are captured.
     - Serious
     - The detector captures READY and the decision in a transistor latch on DL, beside the
       latch. sar_ctrl loads the held result on DONE, about 0.4 ns later.
     - placement bench (residue resolving by DL) and metastability bench at every corner,
       with the comparator, deadline and detector extracted.
   * - R3
     - With a fixed default bit, a search on the code converges on the edge of the forced
       zone, about 0.4 mV from the trip point, while the bracket still reads below 20 uV.
     - Serious
     - The search bisects on the sign of outp - outn read just before CLKC falls in the MSB
       cycle, and each search run stops after that cycle.
     - metastability bench (bracket_uv).
   * - R4
     - Residues not measured from the trip point bend the fit. A -100 uV offset makes
       residues of 1.1 mV and 110 uV and halves the fitted tau, so a 100 ps latch passes.
     - Serious
     - The trip point is found first at each corner and temperature, residues of 1 mV,
       100 uV and 10 uV are applied from it, and a fit whose points are off one line fails.
     - tau bench; tests/test_tau.py (a trip point 100 uV off halves the fit and bends the line).
   * - R5
     - If reset holds the converter in tracking, the boost capacitors are empty at the first
       tracking phase and a near-full-scale level converts near mid-code. DONE-clocked flops
       with a synchronous reset stay unknown because DONE does not toggle in reset.
     - Serious
     - Reset into hold (trk low, clkc low, every sw high), release after a stated hold, start
       with tracking, and reset every DONE-clocked flop asynchronously.
     - convert bench (startup_error_lsb, first frame at code 250 after the supply ramp) at
       every corner; the frame test of sar_ctrl checks the hold state and no unknown output in
       reset; the logic bench asserts reset in each half-cycle of a frame, releases it in
       each, and counts unknown outputs (row logic_reset).
   * - R6
     - A plain operating point with CLKC high leaves the pair without current, so .noise
       reads nonsense, and the noise of the last decisions (common mode near 0 V) is 1.5 to 2
       times that of the MSB.
     - Serious
     - A constructed operating point at the start of evaluation, output noise referred
       through the preamp's gain over 1/(2 t_int), at the eight decisions' common modes
       (0.45 V down to 2.3 mV), worst printed.
     - comp_noise bench.
   * - R7
     - A full scale short by 1% clips a full-scale tone and costs about 4 dB of SNDR.
     - Serious
     - The terminal unit absorbs the top-plate parasitic so that full scale is 1.80 to
       1.81 Vppd at every corner, and the model's tone runs at -0.5 dBFS.
     - convert bench (outer code centres 1 and 254); cdac bench (row cdac_full_scale, 1.80 to
       1.81 Vppd from the bit steps, every corner); model bench at -0.5 dBFS (rows sndr,
       sndr_typical).
   * - R8
     - trk falling on the edge that raises the first CLKC lets the MSB integrate a moving
       input for 0.2 to 0.6 ns.
     - Minor
     - Tracking ends on the falling edge of CLK before the first decision.
     - sar_ctrl (tracking register on the falling edge); tone bench (row agreement, model
       against transistors over 64 frames of a full-scale tone).
   * - R9
     - Averaging power over the supply ramp adds the charging of the decoupling.
     - Minor
     - VDDA and VREF power is averaged over whole frames after the first.
     - convert bench (power_uw).
   * - R10
     - bits_in_frame counted register writes, which happen at every DL whatever the
       comparator does.
     - Minor
     - Count the decisions whose DAC lines reach 10% of a rail within 0.5 ns of DONE with no
       unknown from a bridge, give 0 unless valid rises in the output cycle, and print
       forced[6:0] of the trip frame.
     - metastability bench (bits_in_frame, trip_forced_low_bits).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A deadline that waits for both preamp outputs never fires with a full-scale input: at
       1.08 V the PMOS whose gate is at 0.9 V stays off, so its output never reaches the
       latch's threshold, DL and DONE never come and valid rises with a wrong code.
     - Serious
     - The latch enable and its half-size copy in the deadline are two series PMOS stacks on
       prep and pren, so either output rising fires them. At small residues both outputs
       cross together and the placement is unchanged.
     - Rows deadline_full_scale and deadline_full_scale_neg (placement bench, DL after CLKC
       with a full-scale input of each sign, at most 2 ns) at every corner.
   * - S2
     - With a 10 fF unit the top-plate parasitic (comparator gate, switch junction, wiring of
       128 units) exceeds one unit, so even without a terminal capacitor full scale is short
       and codes near each end are about 2 LSB off.
     - Serious
     - A 40 fF unit, chosen before the sampler, drivers and decoupling were sized. In the
       CDAC's own schematic runs, with 6 fF standing for the comparator's gate, the parasitic was 20 fF
       and the 5.7 fF terminal capacitor put full scale at 1.804 to 1.806 Vppd at the three
       corners. The comparator's gate came out at 10 to 14 fF, which by the same formula
       moves full scale to about 1.801 Vppd at ff_hot, inside the window (computed, not run).
     - convert bench, whose held levels include codes 1 and 254, at every corner.
   * - S3
     - Mismatch between the deadline's start gate and the latch enable moves DL by several
       picoseconds a millivolt, and the meta rows run without mismatch, so an early DL could
       flag residues above 1 LSB unseen.
     - Serious
     - The deadline's start gate is a scaled copy of the latch enable, with the same devices
       and the same weak pull-down, so their thresholds share their cause. The residue that
       just resolves by DL is measured over mismatch samples at every corner.
     - Rows placement_{msb,mid,lsb}_{pos,neg}_mismatch (placement bench, 10 samples at each
       corner, 0.1 to 1.5 mV, extracted comparator, deadline and detector). The model takes
       the residue resolving by DL from the placement bench at each corner, and rows
       model_placement_first and model_placement_last hold it to 20 uV to 7.03 mV.
   * - S4
     - A model that leaves out the sampler's distortion reports SNDR about 0.6 dB too high
       when the sampler just meets 60 dB SFDR, so the 47 dB row can pass while the
       requirement is missed.
     - Serious
     - The model takes the sampler's error from the sampler run at the same corner, fitted
       as the tracking error of a switch whose RC grows with the swing (gain, lag, the lag's
       growth with the square of the swing, offset), so it scales with the input's slope and
       with frequency, and applies it before the first decision.
     - model bench (the fit's worst residual is printed as sampler_fit_uv); sampler bench
       (row sampler_sfdr).

Review of the first converter as built
--------------------------------------

The netlists, benches and waveforms of the first converter were read and cases worked on the
schematic, one corner at a time. Under monotonic switching decision k sees an input common
mode of about 0.45 x (2^(8-k) - 0.36) / 127.64 V, so the last decision runs at 2.3 mV, where
every bench then stood at 30 mV.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The trip point moved with the common mode: at ff_hot by +23.3, +2.6, -8.6 and
       -10.3 mV between 0.45 V and 2.3 mV over four samples. The preamp's tail was a switch,
       so its current grew as the inputs fell, and the latch was enabled with the pair near
       triode; the latch's own mismatch then set the last decisions.
     - Serious
     - A second comparator: a current-limited tail from a bias, an NMOS second stage that
       samples the preamp at 0.2 to 0.45 V, where the pair is saturated at every common
       mode, and a PMOS-input StrongARM latch on the second stage's outputs.
     - offset bench (offset_mv, offset_lsb_mv, shift_mv) and row offset_shift, 3.5 mV at
       most in each of 10 mismatch samples at every corner; offset_sigma over 30 samples.
   * - R12
     - The residue resolving by DL at ff_hot grew from 0.4 mV at 0.45 V to 4.65 mV at
       2.3 mV, and 18 of 19 code-centre frames of the convert bench had a forced decision.
     - Serious
     - R11's fix, then DL re-placed against the new latch: the deadline's start gate is a
       scaled copy of the second stage and a weak copy of the latch input, which follows
       the slow turn-on at the MSB common mode, and seven latch-loaded stages follow.
     - placement bench, rows placement_{msb,mid,lsb}_{pos,neg} (0.1 to 1.5 mV) nominal
       and over 10 mismatch samples at every corner; row convert_forced (no forced
       decision in the convert bench); the crossings (recorded, not gated).
   * - R13
     - tau was 55.2 ps at ss_cold, -40 C, with 1.5 fF of estimated wiring per latch node,
       against the 60 ps row that must hold extracted.
     - Serious
     - Not reached. At ss, 1.08 V and -40 C both thresholds lie within 80 mV of the
       latch's metastable point; over every latch size tried the best was 52.0 ps without
       wiring (doc/failures.rst). The latch nodes are kept short in the drawn comparator.
     - tau bench on the extracted comparator, deadline and detector.
   * - R14
     - clkc sits at vdd/2 for the first 4.5 ns of the co-simulated benches, while the logic
       is still unknown.
     - Minor
     - Checked: the clock buffers draw 20 to 150 uA while it lasts, nothing is left set
       once clkc falls, and the next decision is right. The bias decoupling was moved to
       ground on the way (the bias had followed the supply ramp up).
     - midrail bench, row midrail_reset at every corner; the logic bench's reset cases
       (row logic_reset).

The second comparator keeps the block's ports and its place in the plan: the preamp
integrates into a cross-coupled latch, whose inputs are entered through the NMOS stage. The
deadline keeps its ports; its start gate now copies the second stage. The bias added with
the tail has no loop, and its start-up is the row bias_startup of the convert bench.

Review of the signed-off converter
----------------------------------

The clean-clone CI of 9e8de84 was run again, its figures compared with the closing notes,
the netlists of the second comparator, the deadline and the detector read, and the
placement runs near the resolving residue run again with rdy read around DONE.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The capture (a precharged node cut at DL and a weak hold loop) barely regenerates.
       At ss_cold and the last decision's common mode, rdy is between 25% and 75% of vdd at
       DONE for residues 0.97 to 1.04 mV above the trip point, though the latch has
       decided 190 ps before DL. The co-simulation's bridges read rdy at vdd/2 and cannot
       show it.
     - Serious
     - Open. The capture bench measures it: the capture's own time constant is 36, 70 and
       245 ps at ff_hot, tt and ss_cold, and a register input is in transition in about
       one conversion in ten. Five attempts at a regenerating capture are recorded in
       doc/failures.rst; the best, a current-biased latch sampled in a window, reached
       42 to 55 ps at every corner on the schematic, not yet drawn or placed.
     - capture bench, rows capture_mtbf and capture_mtbf_mismatch (at least 10^3 years),
       both listed in signoff/pending.
   * - R16
     - A decision whose DONE never comes keeps the register's cleared 0 and raises no flag.
     - Minor
     - Planned with the conversion control as it will be built: the falling edge of clk
       that ends the cycle loads the default bit and sets forced when DONE is missing.
     - Logic-bench case with one DONE pulse removed, with that work.
   * - R17
     - Reset is released straight into every flop, so a release inside a clk edge's
       recovery window can start the frame counter anywhere.
     - Minor
     - Planned with the conversion control: a two-flop reset synchroniser, asserted
       asynchronously.
     - Logic-bench cases releasing reset within 100 ps of each clk edge, with that work.
   * - R18
     - The quiet row reads forced[7], and the flag pin is high in its frame, because at
       trip + 1 LSB the input sits on the 128/129 transition and the LSB decision is
       forced (tt: code 129, forced 00000001).
     - Minor
     - Said so in the metastability bench, the README and the datasheet. The flag pin low
       with no residue near a threshold is shown by the convert bench at the code centres.
     - metastability bench (flag_at_1lsb, forced[7]); convert bench (forced_decisions,
       row convert_forced).
   * - R19
     - forced_residue can fail only if a held level is forced, and convert_forced holds that
       none is.
     - Minor
     - Kept as a guard of the convert bench's levels: if a change ever lets a held level
       be forced, its residue must still be below 1 LSB. The cost of a forced bit on
       transistors is shown at the MSB by the metastability bench (code error at the trip).
     - convert bench (forced_residue); metastability bench (meta_code).
   * - R20
     - bits_in_frame counts a decision only when its DAC lines rail within 0.5 ns of DONE,
       a window set by the bridge that the routed logic (about 1 ns at the slow corner)
       would miss; the SDC takes DL 0.5 ns ahead of done at every corner.
     - Minor
     - Planned with the conversion control: the routed netlist with its SDF in the convert
       bench, the window from the DAC's deadline, DL's lead per corner from the placement
       bench.
     - Listed as routed-done in signoff/pending.
   * - R21
     - Analog power 104.3 uW against the plan's 120 split differently (VREF 23.4 against 5),
       and the logic's 461 uW from default activity gives 239 fJ a conversion step.
     - Minor
     - Planned: the logic's power from its own activity and a logic that clocks only what
       changes; the analog budget revised once the CDAC is drawn.
     - flow bench (logic_power), with that work.
   * - R22
     - CI took 297 CPU-minutes, about 150 minutes on two cores against CI's 120.
     - Serious
     - Open. The searches were made cheaper with every row, corner, sample and fault kept,
       and the capture bench was added: 292 CPU-minutes in the CI run of e3932d8
       (doc/ci.rst). Tone, convert and the model's block runs are next.
     - doc/ci.rst (CPU time by bench and corner, and the whole CI run); ci-budget in
       signoff/pending.
