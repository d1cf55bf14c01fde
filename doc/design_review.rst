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
     - tau bench; tests/test_tau.py (a trip point 100 uV off halves the fit and bends the
       line).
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
       CDAC's own schematic runs, with 6 fF standing for the comparator's gate, the parasitic
       was 20 fF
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
     - A current-mode latch for each side, steered by the ready condition and its
       complement in a one-stage window after DL, regenerating on its own tail and held
       until the next evaluation (R23). doc/failures.rst keeps the attempts.
     - capture bench, rows capture_mtbf and capture_mtbf_mismatch (at least 10^3 years),
       extracted: 10^23.0, 10^6.0 and 10^36.2 years at tt, ss_cold and ff_hot, 10^5.6 to
       10^6.4 over ten samples at ss_cold (sign-off run of 2ee4876)
   * - R16
     - A decision whose DONE never comes keeps the register's cleared 0 and raises no flag.
     - Minor
     - DONE now comes from CLKC's fall in every decision cycle, whatever the analog does,
       and a decision whose DL never comes leaves rdy low, so the register loads the
       default bit and sets forced.
     - logic bench: a missing DL in each of the eight decisions, in a whole frame, and
       together with a held-low rdy.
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

Review of the capture attempts and the CI cuts
----------------------------------------------

The capture bench, the five recorded capture attempts, the CI table and a clean-clone CI
run of 46e5ec1 were read, the convert bench at tt run with four solver settings, and one
reviewer read a proposed re-timing of the decision cycle. R24 to R28 are that reading's
findings, each checked against the netlists, the RTL and the failure notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The capture's time is bounded by the timing plan: with the fifth attempt DONE needed
       about 2.5 ns after DL at ss_cold for 10^3 years, past CLKC's fall, where the plan
       reset the capture, and the cycle added up to 7.9 to 8.2 ns of 8.33 with the MSB-1
       step settling in 2.95 ns.
     - Serious
     - The capture holds until the next evaluation; sar_ctrl makes DONE from CLKC's fall
       through an inverter and sg13g2_dlygate4sd3_1; the CDAC's PMOS drivers of bits 5 to 0
       are twice as wide and the reference decoupling is 0.5 pF a side (MSB-1 step 2.94 to
       1.73 ns at ss_cold, schematic); the clock's duty cycle is stated as 45 to 55%.
     - capture bench at 45% duty (capture_mtbf, capture_mtbf_mismatch), dac_settle bench at
       55% duty (dac_settle_margin, at least 0.5 ns): mean time as in R15; 1.47, 0.57 and 1.98
       ns to spare at tt, ss_cold and ff_hot (sign-off run of 2ee4876). The DONE delay cell is
       sg13g2_dlygate4sd3_1 (doc/failures.rst)
   * - R24
     - The fifth capture hung at tt (its unready n-side runs still moving 1.5 ns after DONE),
       and the capture bench fitted only the runs that settled, so a hanging capture could
       pass.
     - Serious
     - A run still moving at the end of its record (0.2 ns after DONE) now counts as a
       band at least as wide as its distance from the boundary, which fails the row. The
       new capture is steered by both polarities of the condition, carries equal loads on
       its two nodes and keeps its loads on until a node is clearly low. Why the fifth
       attempt hung was not found: its netlist was not kept (doc/failures.rst).
     - capture bench (hung_runs, printed, and mtbf_log10_years) at every corner and over ten
       samples at ss_cold: no run still moving at any corner or sample (sign-off run of
       2ee4876). The same run first showed, on the previous sizing, a capture set by an absent
       condition under mismatch; the steering was strengthened (doc/failures.rst) and the
       metastability bench's four samples at tt now give 0 LSB
   * - R25
     - A DONE made from CLK fires as tracking ends, when the capture still holds the last
       frame's LSB, so the MSB's switch line could move before the MSB is decided.
     - Serious
     - DONE from CLKC's fall, which exists in decision cycles only; the kit's delay cell gets
       its Liberty delay in the co-simulation through an SDF from the Liberty nearest the
       corner.
     - logic bench: exactly eight DONE edges a frame, none in tracking or the output cycle,
       every undecided line high at each DONE and the MSB's until its own.
   * - R26
     - A boundary 60 to 130 ps after DL is 1.1 to 2.4 tau at ss_cold but 3.2 to 7.0 at
       ff_hot, so a chain cut that centres the resolving residue at one corner leaves it
       out of range at another.
     - Serious
     - The window is a latch-like stage on DL and the tails come on as it falls, so the
       boundary sits a fixed number of latch time constants after DL.
     - capture bench (boundary after DL in latch tau) and placement bench at every corner
       and sample: 4.8, 4.1 and 3.6 latch tau at tt, ss_cold and ff_hot, 3.8 to 4.7 over ten
       samples at ss_cold; the resolving residue is still about three times higher at ff_hot
       than at tt, and three placement rows over samples are open (signoff/pending, placement-
       margin)
   * - R27
     - Rows of the drawn cells describe the old timing (detector_captures, deadline_levels,
       deadline_events, and the DONE that the placement, capture and model benches read).
     - Minor
     - Replaced with rows of equal strength: detector_captures checks rdy and bit low by
       DL, held through CLKC's and DL's fall until the next CLKC and cleared by it;
       deadline_events checks DL's one rise, its delay after the preamp output and its
       reset; the placement bench reads the residue at the logic's DONE and checks the
       levels held through the register's hold and cleared by the next DL.
     - detector_alone and deadline_alone at every corner (drawn cells' configurations),
       placement bench (wrong_levels).
   * - R28
     - The mean time depends on the clock's duty cycle: 1% moves DONE by 83 ps, about 0.65
       decade at ss_cold.
     - Minor
     - The duty cycle is a stated requirement, 45 to 55%; the capture is judged at 45% and
       the DAC at 55%, with the other ends printed.
     - capture bench (mtbf at 45%, and mtbf_50, mtbf_55 printed), dac_settle bench
       (margin at 55%, and margin_45, margin_50 printed).
   * - R29
     - CI's CPU time is device evaluations, not the solver: runs times simulated time times
       devices, so a cheaper solver setting saves little.
     - Minor
     - Fewer and shorter runs, and solver settings only where a bench's figures are shown
       not to move; the work is the next item (ci-budget).
     - doc/ci.rst; ci-budget in signoff/pending.
   * - R30
     - At ss_cold the capture bench takes DONE from the 125 C Liberty and CLKC as an ideal
       edge, so its mean time is an upper bound.
     - Serious
     - Stated in the datasheet and README.
     - datasheet, "Capture and the register".

