Design failures
===============

Each failure met while designing, with its cause and its fix. Figures are from schematic
runs in ngspice at the corner named, unless a note says extracted.

Capture that regenerates
------------------------

The capture bench on today's detector (extracted, ``signoff sim signoff/barmeta.toml capture
--corner C --samples 0`` at e7f10af) gives the capture's own time constant as 245, 70 and
36 ps at ss_cold, tt and ff_hot, and the register sees rdy or bit in transition in about one
conversion in 9, 20 and 50. The precharged node is cut at DL and left to a weak hold loop,
so what it holds at DL barely regenerates. We made five attempts at a capture released at
DL, each on the schematic with the capture bench run by hand (build/exp, not committed), at
ss_cold unless a note says otherwise.

1. An NMOS StrongARM for each side, clocked from DL through two inverters, with the ready
   condition (a NAND of the latch output and the other side's low-threshold inverter) on
   one input and a half-width device held on as the reference. The clock buffers took
   200 ps and the set node fell in 300 ps through four stacked devices, so rdy came 570 ps
   after DL with a decided latch, longer than DONE leaves.
2. The same latch clocked straight from DL with a single 4 um tail. Both nodes fell to
   0.47 and 0.60 V and stayed there until the input moved. At ss, 1.08 V and -40 C the
   minimum-length thresholds add up to about 1.2 V, so a latch at mid-rail has no gain.
3. Plain cross-coupled pairs, as the time constant a CMOS latch can reach there (one pair
   with two small inverter loads): 144 ps with minimum-length NMOS and 79 ps with
   L = 0.3 um NMOS, whose threshold is 0.41 V. A current-biased NMOS pair at L = 0.3 um
   with PMOS loads held on reached 44 to 55 ps for 15 to 43 uA while it is enabled.

4. A current-biased latch sampled in a window: the cross-coupled NMOS pair on a tail from
   DL, the condition and a half-width reference entered only from DL until three
   inversions later, PMOS loads on while neither node has fallen (a NAND of the two
   nodes) and weak cross PMOS keepers after. At ss_cold it regenerated with 40 to 44 ps,
   but its boundary moved to 100 ps after DL, and at tt and ff_hot a decision 400 ps after
   DL was still captured as ready. With the dummy load on the clear node matched and the
   window five inversions long it did the same, and the waveforms at tt show why: both
   nodes fall together at DL, the NAND turns the loads off before they have split, and the
   latch is left in the dead zone on its weak keepers. The loads must stay on until the
   nodes have split (one high and one low), or until DONE.

5. The fourth latch with its loads switched off only once the nodes have split (an AOI of
   each node with the other's low-threshold inverter), the clear node's dummy load matched
   and a window of five inversions. It worked at all three corners: tau_c 55, 45 and 42 ps
   at ss_cold, tt and ff_hot, with the band from the fit (10^-13.2, 10^-10.6 years at
   ss_cold and ff_hot with today's DONE). Its boundary lies 60 to 130 ps after DL, where
   today's lies 55 to 180 ps before it, so DL would have to move about 200 ps earlier; at
   tt the unready runs of the n side were still unsettled 1.5 ns after DONE, which is not
   understood yet. With eight more L = 0.5 um stages in DONE's tail (DONE 1.8, 1.5 and
   1.3 ns after DL at ss_cold, tt and ff_hot) the mean time reached 10^-2.7 years at ss_cold
   and 10^0 at ff_hot, about 33 of its time constants from the boundary to the window.
   Twelve sizings at ss_cold (cross pair 0.5 to 2 um, loads 0.3 to 1 um, tail 1.5 to
   4 um) gave 53 to 109 ps, or left runs unsettled with the larger pairs.

None of these meets the mean time of 1000 years, which needs about 38 of the capture's time
constants between the boundary and the start of the register's setup window, more where the
boundary lies after DL. The fifth attempt would have needed DONE about 2.5 ns after DL at
ss_cold, past CLKC's fall, where the plan reset the capture. So the decision cycle was
re-timed (design review R23): the capture holds until the next evaluation clears it, and the
logic makes DONE from CLKC's fall, which leaves the capture 3 ns or more.

Why the fifth attempt's unready runs on the n side hung at tt was not found. Its netlist was
not kept, so it could not be run again. A variant of the new capture below with a
single-ended input (the condition on one side, a half-width device held on as the reference
on the other, as in the fifth attempt) settled on both sides at tt and ss_cold with 29 to
40 ps, so the reference alone does not explain it. The new capture is built so that no state
without gain exists: both polarities of the condition steer it, the two nodes carry the same
loads, and its loads stay on until either node is clearly low, well below the common mode
the loads hold.

6. The capture at the new timing (spice/detector.spice), built on the detector alone with
   the latch outputs as 80 ps ramps (build/exp, not committed), then with the capture bench
   on the schematic. Each capture is a current-mode latch: the condition and its complement
   steer a pair on a tail switched by a window, minimum-length cross NMOS on their own tail,
   PMOS loads on until a low-threshold NAND of the two nodes sees one of them clearly low,
   and weak cross PMOS that hold the result with no current. These failed on the way:

   - Its first cut drew 490 fJ a decision at tt, six times today's detector. A 1 um tail and
     loads left on for about 0.5 ns, because the inverter that saw a node low had a
     0.15/1 um PMOS and took 0.3 ns. Fix: a NAND of the two nodes with L = 0.3 um NMOS turns
     the loads off, and a 0.7 um tail; about 170 fJ a decision, of which the clear, the
     window and the output gates take two thirds.
   - With the tails on from DL, while the window still steered the pair, the boundary moved
     by 180 ps at ss_cold for small changes of the gates' widths, because regeneration and
     steering overlapped. Fix: the window steers the loaded pair first and the tails come on
     one stage before it closes (arm set from w2), and the boundary then moved by 5 ps over
     the same changes.
   - A window of one stage never opened at ss_cold (it peaked at 0.14 V), and the capture
     decided on its own asymmetry: a steering device whose gate is high joins its node to
     the floating common source, which slows that node. Three stages into a NOR opened it,
     but see the next item.
   - The clear took 0.85 ns at ss_cold (a NOR latch and a 0.15 um precharge), where DL comes
     0.56 to 0.69 ns after CLKC at full scale, so rdy was still high at the next DL. Fix: a
     NAND latch reset straight from the clear gate, a 0.8 um precharge, and rdy and bit gated
     by the clear itself: 0.28 ns at ss_cold on the detector alone.
   - The three-stage window put the boundary 5 to 7 latch time constants after DL, where
     today's lay 3 before it, so with seven deadline stages the residue resolving by DL was
     about 0.1 uV at ss_cold, and 0.05 to 0.09 mV with three. Drawn, each stage's wire added
     40 to 50 ps at ss_cold, and the CI run of the drawn cell gave 0.05 mV (the bench's
     floor) at tt. Fix: the steering tail is two NMOS in series, one on DL and one on w1,
     the output of a single stage on DL, so the window is DL's rise to w1's fall and needs
     no gate of its own that could fail to open; the arm comes from w1. The boundary is then
     77, 39 and 28 ps after DL at ss_cold, tt and ff_hot, about 1.5 latch time constants
     (schematic, latch outputs as ramps).
   - In the first drawing of that cell the plo and nlo lines ran side by side for 5 fF, and
     a and b carried 8.2 fF of wire each to output gates in the middle of the cell, which
     took tau_c from 39 to 65 ps at ss_cold. Fix: the set inverters sit beside each capture
     (a and b now carry about 2 fF), and plo and nlo are kept apart (0.25 fF).
   - Drawn, the one-stage window's w1 carried 5.7 fF of wire under the captures' tails, and
     DL 5.1 fF, which put the boundary 5.7 latch time constants after DL at ss_cold and the
     residue resolving by DL at 0.05 to 0.13 mV at every corner (placement and capture
     benches, extracted; 0.05 mV is the placement search's floor). On the extracted netlist
     edited by hand, the deadline's DL driver at 0.6 um in place of 0.3 um gave 1.0 to
     1.5 mV at tt, too close to the top of the window, and the stage's NMOS at 1 um with its
     dummy loads removed as well left the window shut (wrong levels at tt and ss_cold). Fix:
     the stage's NMOS at 1 um, its loads kept: 0.19 to 0.89 mV over the corners, the
     boundary 4.0 to 4.5 latch time constants after DL.
   - With that cell, the first whole sign-off run on the working tree (signoff run
     signoff/barmeta.toml, 2026-12-26) met every nominal row, but its mismatch samples did
     not: at tt sample 2 the metastability bench's code was 255 at trip + 1 LSB (127 LSB
     off), with every decision after the MSB ready and 1; at ss_cold three of ten
     placement samples resolved nothing below 3 mV, and the capture bench stopped in seven
     of ten samples (a 2 mV decision not ready, or a decision 1 ns after DL still
     captured). Cause: the window moved a node by only 10 to 20 mV against the loads, less
     than the capture's own mismatch, so when the window ended the cross pair decided on
     its offset, and an absent condition could set a capture: rdy high with a wrong bit.
     The detector alone on the recorded latch edges (build/exp, not committed) set on an
     absent condition in 7 of 20 draws at ss_cold. Fix: the steering pair at 0.6 um, its
     tail at 2 um and the loads at 0.2 um. That left one miss in 60 draws at ss_cold (a
     condition present through the window, lost): the precharge, on until arm rises, pulled
     the steered node back in the 0.1 ns between the window's close and arm, so the
     precharge is 0.4 um in place of 0.8 um: none of 60 draws (30 seeds, a decision 0.3 ns
     earlier and 1 ns later than recorded) then failed at ss_cold, tt or ff_hot, on the
     drawn cell extracted. The
     stronger steering moves the boundary later, so the window stage's NMOS went to 1.2 um
     and the deadline's DL driver to 0.35 um (0.3 um left 0.05 to 0.13 mV at tt, 0.4 um 1.0
     to 1.7 mV at ff_hot, on extracted netlists edited to each width). The lighter loads
     took tau_c at ss_cold from 41 to 47 ps, and the mean time there to 10^3.5 years with
     sg13g2_dlygate4sd2_1, so DONE's delay cell is sg13g2_dlygate4sd3_1 again (0.30 ns
     later at the slow corner), which the DAC's margin at 55% duty can give.

   On the schematic it regenerates with 39, 31 and 26 ps at ss_cold, tt and ff_hot, and the
   mean time at 45% clock duty is 10^14.8, 10^30 and 10^41 years (capture bench, nominal).
   The figures drawn and extracted are in the datasheet.

Comparator over the common-mode range
-------------------------------------

The first comparator (notes further down) had a switch for the preamp's tail. Its current,
and so the pair's overdrive, grew as the input common mode fell towards 0 V, and at ff_hot
its start gate fired with the preamp outputs at 0.56 V, within 50 mV of the tail. The pair
was nearly in triode there and the preamp gain at the enable fell from 5.3 at 0.45 V to
0.75 at 2.3 mV (design review R11). The second comparator limits the tail current, samples
the preamp with an NMOS stage at 0.2 to 0.45 V and regenerates in a PMOS-input StrongARM
latch. These are the failures met on the way.

**A current-limited tail cannot drive the old latch.** With a constant tail current the pair
stays saturated only while its outputs are below the tail, which at the LSB common mode
sits at 0.55 to 0.63 V, while the old latch's PMOS inputs needed the outputs near vdd less a
threshold to turn off. Fix: an NMOS second stage, whose threshold is referred to ground.

**A StrongARM stage driven by the preamp outputs was slow.** NMOS inputs in series under
the cross-coupled NMOS, gated by prep and pren, decided a 1 mV input 1 to 2.7 ns after clkc,
with the preamp differential gone (the pair in triode) by then at the LSB common mode.
NMOS inputs straight onto the latch nodes had to pull 40 fF down by a PMOS threshold first.
Fix: the NMOS stage discharges small precharged nodes (dn, dp), which enter the latch.

**The tail node started 0.4 ns late.** The pair's source capacitance discharged in reset,
and at ss_cold the tail current took 0.45 to 0.6 ns to lift it back before the pair
conducted. With the pair's bulk on the tail the well capacitance made it worse. Fix: bulk at
vdd, the switch below the current source, and a keep-alive device of a quarter of the bias.

**The tail switch dropped 0.15 V.** Placed below the current source, a 4 um switch sees its
source at 0.79 V at ss_cold, not at vdd, so it left the current source starved. Fix: 8 um.

**A latch enabled late decided on the gate-drain feedthrough.** A latch whose PMOS tail was
gated by dn and dp, with dn and dp also releasing its NMOS holds, decided 1 mV inputs the
wrong way at ss_cold. There vdd less a PMOS threshold (0.52 V) lies below the NMOS
threshold (0.54 V), so the holds were off before the tail came on and the falling gates'
coupling into the latch nodes set the sign. A start gate on the preamp outputs through two
inverters fired after dn and dp had fallen, with the same result at tt.

**The latch's own mismatch set the decision.** A Schinkel latch (nodes reset low by NMOS
holds on dn and dp, PMOS tail on the clock) took the decision while the holds were still in
triode: 20 mV on one cross PMOS moved the trip point by 22 mV. Fix: the PMOS-input
StrongARM, whose inputs on dn and dp carry the whole latch current and start in weak
inversion. The same 20 mV now moves the trip point by 0.6 to 1.2 mV.

**The preamp gain still fell by half at the LSB common mode.** With the second stage at
3 um / 0.3 um it sampled late, near the level where the pair leaves saturation: 20 mV on its
input referred to 3 mV at 0.45 V and 7.8 mV at 2.3 mV at ff_hot. Fix: 6 um / 0.5 um, whose
lower threshold samples earlier (3.5 and 5.0 mV). 8 um was flatter still, but its gate
slowed the preamp and added power.

**The deadline's copy tracked the common mode poorly.** With a strong latch-input copy
(8 um into 1 fF) the residue resolving by DL at ss_cold was 3.8 times larger at 2.3 mV than
at 0.45 V, because at the MSB common mode dn falls slowly and the latch inputs turn on
slowly too, which a strong copy does not see. Fix: a 2 um copy into a 1 um gate load; the
ratio is 1.1 to 1.7 over the corners.

**The bias followed the supply ramp up.** Its decoupling capacitor from vb to vdd carried
vb to 1.1 V with the supply, and the 6 um long NMOS took 20 ns to pull it back, so the first
decision after a fast ramp had no tail current (midrail bench, all three corners). Fix: the
capacitor to ground, where the diode charges vb at once.

**Reset drew 0.6 pJ a decision.** With every reset on one clock edge, the second stage still
conducted against the dn precharge while prep emptied, and the latch inputs still
conducted into the latch resets while dn recharged. The comparator drew 113 uW at tt. Fix:
wider preamp resets, the dn precharge three stages later and the latch reset three stages
after that. With the smaller latch inputs and second stage below, 56 uW.

**Two ways of speeding up regeneration bent the tau line.** A PMOS switch joining the latch
inputs' drains once dn or dp had fallen gave decision times of 1328, 1410 and 1434 ps at
1 mV, 100 uV and 10 uV. Cutting the preamp tail once dn or dp had fallen saved 0.1 pJ a
decision but gave 1476, 1587 and 1658 ps. Both kick the latch at a fixed time, so the
decision no longer grows as tau ln(1/r), and the tau bench prints nan. Neither is used.

**tau stays near 52 ps at ss_cold, -40 C.** At ss, 1.08 V and -40 C the NMOS threshold at
L = 0.3 um (0.41 V) and the PMOS threshold at minimum length (0.56 V) add up to 0.97 V, so
the metastable point (0.48 V) sits within 80 mV of both. A latch alone with ideal resets
gave 54 to 100 ps over NMOS lengths of 0.2 to 0.5 um, PMOS lengths of 0.13 to 0.3 um and
PMOS to NMOS width ratios of 1 to 3, the best 54.3 ps. The PMOS bulk on its source changed
nothing (the source sits 11 mV below vdd). Wider latch inputs (24 um), wider cross NMOS and
narrower cross PMOS with four fingers brought the comparator to 52.0 ps without wiring.
The 40 ps budget is not reached; each fF of wiring on a latch node costs about 0.7 ps.

**Cutting the tail from the buffered clock cost 130 ps of DL at ss_cold.** Once the latch
has decided, a NAND of clkc and NOR(outp, outn) turns the preamp's tail off, which saves
6 uW at tt. Gated by the buffered clock, the tail came on two stages after clkc, and at
ss_cold and the MSB common mode the starved preamp moved DL 130 ps later. Fix: the gate
takes clkc itself.

Drawn core
----------

**Ideal wire capacitors stopped LVS.** The schematics carried their estimated wire loads as
plain capacitors, which the kit's LVS has no device for, so no drawn cell could be matched.
Fix: the estimates are out of the schematics; extraction brings the wiring.

**The extracted detector captured late, and DL resolved too much.** With its wiring
extracted, the detector's capture lagged DL by about 150 to 300 ps, and with the 0.6 um DL
driver chosen on the schematic the residue resolving by DL at ss_cold reached 1.1 to
2.35 mV (all three cells extracted, measured from 0 V rather than from the trip point).
First re-placement, a 0.4 um driver (placement bench with `signoff sim` on the working tree
after e2c2db4, extracted, 10 mismatch samples): tt
0.32 to 0.78 mV, ff_hot 0.47 to 1.48 mV, ss_cold 0.47 to 1.92 mV with 14 of 40 values at the
55 mV and 2.3 mV common modes above 1.5 mV. Fix: a 0.3 um driver, whose figures (CI run of 417fc4f, extracted) are in the README.

**The deadline's resets fought its start gate.** With st's precharge and en's reset on the
comparator's preamp-reset edge, the start gate was still on while st precharged and the copy
of the latch input still on while en reset: 60 fJ a cycle. Fix: st precharges two stages
after that edge, en resets one stage later still.

First comparator
----------------


**A CMOS latch at its metastable point regenerated with a tau near 190 ps at ss_cold.**
At ss, 1.08 V and -40 C both device types have a threshold near 0.6 V at L = 0.13 um, so a
cross-coupled inverter pair whose metastable point sits near vdd/2 regenerates in weak
inversion. Fix: cross NMOS at L = 0.3 um, whose threshold is lower (reverse short-channel
effect), wide cross devices for the most metastable current against the node capacitance.
The tau bench now gives 55 ps at ss_cold on the schematic.

**A latch enabled at a fixed delay after clkc decided on its own mismatch.** The large cross
pair needed for tau is unstable as soon as its tail is on, and with the tail switched by a
clock delay it regenerated before the preamp had any gain. A 5 mV offset on one cross NMOS
moved the trip point by 21 mV, and offset sigma was about 17 mV. Fix: the latch tail is
enabled by a start gate (two series PMOS stacks on prep and pren) that trips as soon as
either preamp output leaves its reset level. The same 5 mV now moves the trip point by 3.4 mV.

**Decisions were inverted at ss_cold when the latch was enabled late.** An enable that
fired at the NMOS threshold came after the PMOS pull-ups on the latch nodes had turned off,
because at ss, 1.08 V and -40 C the two thresholds add up to about vdd, and the pull-ups'
gate-drain feedthrough then set the sign. Fix: the PMOS-stack start gate, which trips early,
and a slower preamp.

**The preamp was too fast at the LSB common mode.** A wide tail drove the pair deep into
strong inversion with its gates near 0 V, which cut both the preamp gain and the enable
window: offset sigma was 11.8 mV at 0.03 V against 3.7 mV at 0.45 V. Fix: a 0.6 um tail, a
12 um pair and 4 fF integration capacitors.

**The first netlist's junction areas did not follow the kit's rule.** Its ng = 2 devices had
perimeters that did not match the kit formula (6.68 um where the rule gives 9.36 um). Fix:
every device now carries the areas of the kit's own rule.

**The noise bench stalled.** The 1e9 H inductors that hold the preamp outputs for .noise
gave "Timestep too small" in the transient that measures the integration time. Fix: they are
altered to 1 nH for the transient and back for .noise.

Deadline and detector
---------------------

**A start gate copied from a latch node fired before the latch.** Once the comparator had
its own latch enable, a gate built like a latch node fired with prep at only 0.07 V and DL
came far too early. Fix: the start gate is a half-size copy of the comparator's latch enable.

**An inverter chain of long devices did not track tau.** tau grew 2.25 times from tt to
ss_cold while an inverter stage at L = 0.25 um grew 1.44 times, and the residue that
resolves at DL spread 14 times over the corners. A replica latch with a built-in imbalance
tracked better but had a delay sigma of 33 ps from mismatch, about 1.4 tau. Fix: minimum
length stages, started from the enable copy.

**The first capture was slow and could hold a mid-rail level.** A READY NAND with a series
stack lagged the latch by about 120 ps, and a transparent latch with a weak keeper then held
a mid-rail level past DONE. Fix: one precharged capture node per side, pulled down only while
its output is high, the other low, and DL low, with a light hold loop.

**The low-threshold inverters of the ready gate were not low.** At L = 0.13 um they switched
at 0.54 V, about the latch outputs' metastable level. Fix: NMOS at L = 0.3 um and a 1 um long
PMOS, switching at 0.29 to 0.41 V over the corners.

**Unequal loading appeared as an offset of the deadline.** Stack order and a bit load on one
side made 7 ps between positive and negative residues. Fix: swapped-order stacks and a dummy
gate on the other side.

**At ff_hot the LSB decision resolved nothing below 7.1 mV by DL.** With the comparator's
input common mode near 0 V the preamp runs in strong inversion and its gain falls, while the
deadline follows the latch enable and cannot see the gain, so the first deadline flagged
residues above 1 LSB there (deadline bench, LSB common mode). Fix: the DL driver was narrowed
from 0.4 um to 0.25 um, which moves DL later by about one step of the trim at every corner.
The LSB residue at ff_hot is now 3.7 mV, and the MSB residue at tt 0.13 mV. The LSB decision
at a code centre (0.5 LSB) is still often forced at ff_hot, which costs 1 LSB there.

Sampler and CDAC
----------------

**Tracking left 0.66 mV of the previous sample at ss_cold.** The bottom-plate PMOS drivers are
in the tracking loop, since the input charges the array against VREF through them. Fix: PMOS
drivers twice the width of the NMOS; 28 uV is left now.

**VREF kept 0.94 mV of error 5.4 ns after the MSB-1 step at ss_cold.** A slow mode through the
other bits' PMOS drivers and the MSB NMOS. Fix: larger drivers and 4 pF of decoupling a side,
which leaves 0.05 mV.

**A 10 um switch drooped 0.35 mV in hold at ff_hot.** Subthreshold current at Vgs = 0 is
1.4 nA/um at 85 C, and a longer channel leaks more (4.4 times from 0.13 to 0.25 um). Two
switches in series did not help, because charge injection kicked the middle node to -80 mV at
hold entry and its recharge took 0.2 to 0.35 mV off the top plate. Fix: a single 6 um switch,
with the drivers and the boost capacitor sized to recover tracking and linearity.

**SFDR at ss_cold fell to 72.9 dB with a 250 fF boost capacitor,** because the boost was only
0.95 V. Fix: 600 fF, which gives 82.3 dB.

**The pass PMOS saw 2.1 V across its oxide** while its gate was driven from the trk buffer.
Fix: its gate follows the boost capacitor's bottom plate in tracking.

**The gate-discharge cascode floated to about 0.5 V in tracking,** which put 1.6 V across it.
Fix: its source is held at vdd in tracking.

DAC settling in the second half-cycle
-------------------------------------

With DONE made from CLKC's fall, the switch lines moved 1.22 ns after that fall at ss_cold
when this was sized (``liberty.switch_delay`` with sg13g2_dlygate4sd3_1 and no tree buffers;
1.45 ns with the two tree buffers counted), and at 55% duty CLKC falls at 4.58 ns. The
slowest step must be within 0.25 LSB (1.76 mV) of its final value 0.5 ns before the next
CLKC, so it gets about 2.0 ns from the switch line's edge (1.8 ns now). All figures here are from the dac_settle fixture
(schematic sampler and CDAC, extracted comparator), run by hand while sizing
(build/dac_helper, not committed) and as ``signoff sim signoff/barmeta.toml dac_settle
--corner C`` for the result.

**The MSB-1 step took 2.94 ns at ss_cold** (2.41 ns at tt, 2.01 ns at ff_hot), which left
-0.40 ns before the next CLKC at 55% duty. The step pulls the bottom plates still at VREF
down by up to 0.47 V through the array. Their PMOS drivers, with only VREF (0.9 V) of gate
drive, pull them back, and the charge comes through the 50 ohm source into 8 pF of
decoupling. VREF sagged 43 mV and came back with about 0.65 ns, and the n side's top plate,
whose bottom plates all sit at VREF, followed it. The 4 pF a side from the earlier fix for
a slow VREF mode (above) set the tail. These were tried at ss_cold, the top plate of the
switching side in each case:

- Decoupling of 2, 1, 0.5 and 0 pF a side: 2.57, 2.42, 2.36 and 2.31 ns. Without it VREF
  sags 61 mV and follows the PMOS drivers, which recover with about 0.35 ns.
- Every PMOS driver and its buffer 1.5 and 2 times wider, with no decoupling: 1.83 and
  1.59 ns. With the 4 pF kept, doubling the PMOS alone gave 2.61 ns (design review R23).
- Bit 6's buffer doubled with the rest: its input grows from 9 to 18 fF, where the switch
  delay from the Liberty assumes 10 fF on the register's output. With it kept, 1.70 ns, and
  with bit 6's PMOS kept as well, 1.59 ns again.

Fix: bit 6 keeps its drivers and buffer, because it switches first and never holds its
plate against a step. The PMOS drivers of bits 5 to 0 and their buffers are twice as wide
(2 um of PMOS a unit), and the decoupling is 0.5 pF a side. The MSB-1 step is still the
slowest, at 1.73, 1.36 and 1.15 ns at ss_cold, tt and ff_hot (the later of the top plate and
the difference), which leaves 0.57, 1.47 and 1.98 ns before the next CLKC at 55% duty with
DONE through sg13g2_dlygate4sd3_1 and its two tree buffers (sign-off run of 2ee4876).
VREF now sags 83 mV a step at ss_cold. With the steps at the clock's own pace the
difference is within 0.11 mV (0.015 LSB) of its settled value at every decision at all
three corners, so nothing builds up over a frame. The cost is about 1.1 uW at tt (0.8 uW
from vdd for the larger gates, 0.3 uW from VREF, one frame by hand), and the sampler's SFDR
at ss_cold moved from 81.69 to 81.57 dB. Full scale and the bit weights did not move by more
than 0.001 Vppd and 0.001 LSB.

Benches
-------

**Every plain deck ran at 1.2 V at every corner.** Each deck carried its own
``.param vdd=1.2 vref=0.9`` after the lines that signoff writes, and ngspice keeps the last
definition, so the ss_cold and ff_hot runs of comp_noise, tau, offset, the deadline bench,
sampler and convert were at 1.2 V with the corner's process and temperature. Only the
co-simulated metastability bench, which builds its decks from the header, ran at 1.08 and
1.32 V. The first converter's ss_cold and ff_hot figures of those benches are therefore not
figures of the corners they name. Fix: no bench sets vdd or vref, or names the kit's model
files; signoff supplies both, and each deck says how to run it by hand.

**A mismatch sample failed its operating point.** With the second comparator, sample 3 at
ss_cold stopped with 'timestep too small' in the transient operating point. Fix:
``rshunt=1e12`` in the simulator options, 1 pA at 1 V on every node.

**The bias start-up figure read the supply ramp.** The convert bench's first MSB decision
was taken as clkc's first rise through vdd/2, which came at 0.25 ns while clkc followed the
supply up (design review R14), so bias_error_mv compared vb at 3 mV with its settled
0.56 V and the row bias_startup failed. Fix: both decisions are counted from 64 ns, the
reset's release.

**The planted latch fault no longer reached the simulation.** Once the comparator's layout
key was in the configuration, every bench simulated the extracted latch, and a patch of the
schematic alone changed only what LVS compared against. Fix: the patch changes the drawn
cross NMOS too and the fault rebuilds the comparator's GDS; tau then read 77 ps at ss_cold,
-40 C (extracted, `signoff sim` in a patched copy of e2c2db4), and the row catches it.

**The metastability rows over mismatch showed no mismatch.** Every figure the bench printed
was a count or the bisection's fixed bracket, so its four samples at tt gave the same values
and signoff could not see that mismatch acted. Fix: the bench prints the trip point itself
(trip_uv), which moved from -2.84 to +3.29 mV over the samples.

**CI took 44 minutes and 304 CPU-minutes on 8 cores** (commit 6119e84), most of it in the
placement bench's 33 runs of about 60 searches each and the offset bench's 50 runs. Each
search ran to a fixed 3.45 ns, most of it after the latch had decided or DONE had risen, and
the placement cycles ran at 2 ps steps. Fix: every trip and residue search stops once an
output or DONE has risen (ngspice ``stop when``, set before each tran since reset clears it),
and the cycles run at 5 ps steps; the figures are unchanged within one search step. CI then
took 38 minutes and 246 CPU-minutes (commit 417fc4f), still above the 200 CPU-minutes aimed
at (signoff/pending, ci-budget).

**Each rising clock edge counted twice in the co-simulated logic.** An ADC bridge with
distinct low and high thresholds passes 0, unknown, 1 across an edge, and Verilog takes both
0 to x and x to 1 as rising edges, so the frame counter ran at twice the rate. Fix: the
bridges into the logic switch at vdd/2, with no unknown band.

**The operating point failed with the supplies up.** With the supplies and inputs at their
final values at time zero, gmin and source stepping failed and ngspice fell back to a
transient operating point, which may leave a latch or a boost capacitor anywhere. Fix: every
whole-converter and sampler bench ramps its supplies and inputs from zero, where the
operating point is the trivial one.

**A planted latch fault read as a broken bench.** With the cross NMOS at minimum length the
tau bench's three decision times fell off one line at ss_cold, and the bench stopped with an
error, which signoff counts as a bench that could not run, not as a missed row. Fix: points off
one line print tau_ps as nan, so the row is missed as not measured, and the fault is caught.

**A co-simulated Icarus run cannot be repeated in one ngspice session;** a second tran hangs.
Fix: every search that needs the logic (the metastability bench) runs each step as its own
ngspice process.

**Every co-simulated bench failed from a folder with capitals.** A clean-clone CI run from
mktemp's /tmp/tmp.sTnBmFQsgb ended its barmeta spec in ERROR: convert, metastability, tone and
the power row could not open frame_log.vvp. The converter fixture named the Icarus build and
the DONE SDF by absolute path, and ngspice lowercases the whole d_cosim line, quotes included.
Fix: the fixture names ./control.vvp and ./sar_ctrl_*.sdf, linked into each run folder by
measure/ngspice.py, and the convert bench runs as a command bench so that its folder gets the
links too.

Model and its views
-------------------

**The model's deadline read from the latch's outputs was 80 ps early.** The first model took
each decision as ready when its decision time (outp - outn reaching vdd/2 in the tau bench)
came before DL. At tt that put the residue resolving by DL at 12 uV (tau bench run by hand
with ``signoff sim``, extracted comparator, deadline and detector) against 0.28 mV in the
placement bench (CI of 417fc4f, extracted), so the model would almost never have forced a decision. The detector needs
about 80 ps after that point before DL closes its capture, which the latch's outputs alone
do not show (the capture's own node crosses vdd/2 only after DL, as its hold loop finishes
it). Fix: the model takes DL and the residue that just resolves by DL from the placement
bench at the corner, and a decision is ready when its decision time is no later than that
residue's. The resolving residues then agree with the transistors by construction, and the
tone bench compares the rest.

**The CDAC bench drove its top plates below ground.** Its first version sampled both inputs
at 0.45 V and dropped every capacitor of one half in turn, which takes that top plate to
-0.44 V, where the sampler's drain junction clamps it; the lower steps read 104 mV in place of
112 mV and -2 mV in place of 7 mV (run by hand at tt, schematic sampler and CDAC, extracted
comparator). Fix: sample both inputs at 0.9 V, so that each top plate
falls through all seven steps to just above ground, the path of one side under a full-scale
input.

**The conversion control missed setup from the detector's latch at the slow corner.** DL
leads done by 0.4 ns at worst, which must hold the input buffer, the bit select and the
register's setup; the routed block was 0.20 ns short at the slow corner even with faster
synthesis and small drivers (flow runs by hand, routed netlist at the slow Liberty corner). Fix: the flow places a delay cell ahead of done's tree (0.6 ns
slow, 0.25 ns fast), and the DAC lines move that much later on silicon than in the
co-simulated benches (signoff/pending, routed-done). To see that the DAC still settles, the
convert bench was run by hand on a copy whose bridge delays DONE by a further 1.0 ns
(``signoff sim`` at ss_cold and tt, commit 55233a8 with that one change): 0 LSB code error
over the 19 held levels and after the supply ramp, and no forced decision, at both corners.

**The model bench's runs waited on each other while holding job slots.** The first model
bench simulated each corner's shared blocks (noise, tau, placement, sampler) one after the
other in whichever run took the corner's lock, and the corner's other runs waited for it.
In the CI run of b04b036 eight jobs ran at once and most of them were waiting, so two
simulators were busy on eight cores; the run was stopped after 13 minutes. Fix: the waiting
runs simulate their own offsets and CDAC steps first, and the run holding the lock
simulates the four shared blocks side by side (CI of 4b0c1f3: 44 minutes in all).

CI time
-------

The figures of these notes come from ``signoff sim`` runs on the extracted comparator,
deadline and detector (doc/ci.rst gives the runs and their CPU time).

**The latch difference put the converter's trip point 60 uV off.** Two runs of the comparator
alone, 1 mV apart and driven through 50 ohm, place the trip point within 5 uV of the bisected
one when la - lb is read where the larger of the two first reaches 0.1 V (placement and
offset benches at tt, ss_cold and ff_hot). In the metastability bench, on the whole converter
at tt, the same reading gave -230 uV while the bisection found -171.7 uV, and both runs that
were to confirm it, 6.9 uV either side, fell on one side. We did not isolate the cause; the
difference is that the comparator's inputs there are the floating top plates of the CDAC.
Fix: the metastability bench uses the interpolated point only to centre a bracket 16 times
its final width, which the edge runs check and four halvings narrow (-175.2 to -161.5 uV at
tt, 8 search runs in place of 17), and falls back to the search from 1 LSB.

**One capture margin did not serve both sides.** The placement bench's later residue searches
start where the latch's margin before DL predicts the first captured decision. A margin
learnt on the positive side at 0.45 V put the negative side's guess two grid points too high
at tt, and that search took seven runs. The margin at which a decision is just captured was
about 8 ps smaller for decisions to 0 than to 1. Fix: the first search on each side learns
its own margin and tau.

**A residue written from numpy reached the deck as np.float64(...).** ngspice stopped on the
unknown parameter, the run failed and the bench exited with its error, so nothing passed.
Fix: the grid of residues is a list of Python floats.

**The offset deck's first interpolation used functions ngspice does not have.** ngspice's
control language has no sgn, so the reading level was not set, a measure fell outside the run
and the bisection took over; there the old ``destroy tran1`` failed, because the plots kept by
the interpolation had moved the numbering on. Fix: the level is set by an if, and each run
destroys its own plot (``destroy $curplot``).

**A convert run at 100 ps steps was not finished.** To see whether the convert bench could
run at a 100 ps maximum step in place of 50 ps, it was run at tt while four cores carried
about twelve other simulations, and signoff stopped it at its 30-minute limit after 1493 ns
of the 1970 ns run. No figure came from it, and the bench keeps its 50 ps step.
