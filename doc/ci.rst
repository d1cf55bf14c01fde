CI time
=======

CI (``.ci/run``) builds the environment, runs ``make test``, draws the cells and then runs
``signoff run`` on barmeta, comparator, deadline and detector. Its CPU time goes almost all
into the barmeta benches that simulate the extracted comparator, deadline and detector or the
whole converter. On a clean clone it took 292 to 316 CPU-minutes (user plus system,
``/usr/bin/time``; 316 in the CI run of 4b0c1f3), against an aim of 180 CPU-minutes, so that
a machine with two cores finishes in about 100 minutes.

Whole CI run
------------

``.ci/run`` on a clean clone of e3932d8 with an empty HOME, under ``/usr/bin/time -v`` and
``taskset -c 2-7`` (six cores), took 53 minutes and 292 CPU-minutes (17366 s user, 151 s
system) and exited 0: SIGNOFF OPEN for barmeta (53 of 55 spec items, the two open being the
capture rows that signoff/pending lists, and 3 of 3 faults), SIGNOFF PASS for comparator,
deadline and detector. A second clean clone ran at the same time under ``taskset -c 0,1``;
at 292 CPU-minutes it needs at least 146 minutes on two cores, past CI's 120.

The cuts below took about 25 CPU-minutes off the benches they touched, and the new capture
bench added about 16 (thirteen runs of about 75 CPU-seconds), so CI is still about 110
CPU-minutes over its aim. The tone bench (about 50 to 60 CPU-minutes, its 64 transistor
frames untouched), the convert bench (about 40, its 50 ps step kept) and the model bench's
block runs at each corner and sample are where the rest must come from. ci-budget stays in
signoff/pending.

``.ci/run`` on a clean clone of 75a0555 with an empty HOME, under ``/usr/bin/time -v`` on
eight cores (2026-12-26), took 48.8 minutes and 333 CPU-minutes (19841 s user, 149 s system)
and exited 0: SIGNOFF OPEN for barmeta (53 of 56 spec items, the three open being placement
rows over samples that signoff/pending lists, and 3 of 3 faults), SIGNOFF PASS for comparator,
deadline and detector. A niced ``make placement-stats`` ran beside it, so its wall time reads
long; its CPU time does not count that sweep. The 41 CPU-minutes over e3932d8's 292 come
mostly from the capture bench, whose detector is now a pair of regenerating latches with
their own logic, and from the metastability and convert benches' larger detector. A two-core
run was not made; at 333 CPU-minutes it needs at least 167 minutes there.

The CI run on record for 64cc6b3 (the project's CI machine) took 2919 s of wall time and
failed: its drawn detector left the residue resolving by DL at the search's floor at tt and
the converter 64 LSB off at ss_cold. Its CPU time was not reported. The detector, deadline and
DONE path changed after it (doc/failures.rst, "Capture that regenerates").

How a figure was measured
-------------------------

Each figure is the user plus system time that ``/usr/bin/time -v`` reports for

::

    taskset -c 4-7 signoff sim signoff/barmeta.toml BENCH --corner C --samples N -j 4

run from a copy of the commit named, with N the largest sample count of the bench's rows at
that corner (and the nominal run that ``signoff sim`` adds), so that each bench and corner
runs what ``signoff run`` runs. "Before" is commit 9e8de84, "after" the commit given in the
table. The runs shared four cores with each other, up to about twenty simulations at once,
and before and after ran under different loads. The tone bench, whose transistor frames no
change touched, read 60.4 CPU-minutes under that load against an estimate of 47 from a
quieter run, so a figure taken under load may read high by as much as a quarter. Each
run's folder is build/cpu/before/BENCH.CORNER.sN or build/cpu/after/BENCH.CORNER.sN, with
the values of its rows in spec/values.csv (build/ is not committed).

CPU time by bench and corner
----------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Before (CPU-min)
     - After (CPU-min)
     - After commit
   * - placement
     - tt
     - 11
     - 29.4
     - 20.6
     - 105b76e
   * - placement
     - ss_cold
     - 11
     - 33.9
     - 26.9
     - 105b76e
   * - placement
     - ff_hot
     - 11
     - 28.2
     - 19.3
     - 105b76e
   * - offset
     - tt
     - 31
     - 18.2
     - 12.2
     - 105b76e
   * - offset
     - ss_cold
     - 11
     - 7.1
     - 4.0
     - 105b76e
   * - offset
     - ff_hot
     - 11
     - 5.0
     - 3.7
     - 105b76e
   * - comp_noise
     - tt
     - 1
     - 2.4
     - 0.7
     - 105b76e
   * - comp_noise
     - ss_cold
     - 1
     - 2.8
     - 0.7
     - 105b76e
   * - comp_noise
     - ff_hot
     - 1
     - 2.3
     - 0.7
     - 105b76e
   * - model
     - tt
     - 5
     - 15.2 (nominal run alone)
     - 14.2
     - e71b34a
   * - model
     - ss_cold
     - 5
     - not measured
     - 16.9
     - e71b34a
   * - model
     - ff_hot
     - 5
     - not measured
     - 16.5
     - e71b34a
   * - tone
     - tt
     - 1
     - not measured
     - 60.4
     - e71b34a
   * - metastability
     - tt
     - 5
     - not measured
     - 27.8
     - e71b34a

Over the benches measured both ways (placement, offset and comp_noise at every corner) the
time fell from 129.3 to 88.8 CPU-minutes. The model bench's nominal run at tt alone took 15.2
CPU-minutes before, and its five runs 14.2 after, because its shared block runs (noise and
placement) and each sample's offsets got cheaper.

Changes
-------

Each change is one commit on top of 9e8de84. Its figures are from ``signoff sim`` runs on the
extracted comparator, deadline and detector (the sampler and CDAC on their schematics); a
figure "at tt without mismatch" comes from a single nominal run of the commit, in
build/cpu/try.

**Trip points by interpolation (72d72d4, 1a53daa, 22cb221).** While the latch difference la -
lb is small the latch is linear, so two runs 1 mV apart, read where the larger difference
first reaches 0.1 V, give the trip point on a straight line (measure/trip.py). Reading at 50,
100 and 200 mV gave the same point within 5 uV at tt. Two runs half the search's tolerance
either side confirm it, so the point is held as tightly as the bisection held it (16 uV in
the placement bench, 20 uV in the offset bench). A point outside the pair moves the pair, and
one that is not confirmed is bisected as before; in the placement bench a bracket that both
confirming runs leave on one side first moves by the tolerance, up to three times. Between
time points the difference is read on a log scale, as the latch grows it exponentially. At
tt without mismatch the placement bench's trip searches took 12 runs in place of 28 and gave
-0.1649, -0.1188 and -0.1038 mV against the bisection's -0.1641, -0.1230 and -0.0996 mV.
Over the samples they took 14 to 28 runs, 28 where a trip point 3 mV from zero sent the
pairs back and forth (two of ten samples at ss_cold fell back to the bisection). The offset
bench fell back to the bisection in 29 of its 62 searches at tt, 4 of 22 at ss_cold and 8 of
22 at ff_hot, so it saved a third to a quarter at tt, not the two thirds that its nominal
runs showed (15 against about 50 CPU-seconds).

**Residue searches on a grid with a guess (201ce24).** The placement bench's residue
searches now look for the first captured point on the fixed grid that the bisection visited
(33 points, 14% apart, from 50 uV to 3 mV), so a search ends at the same grid step whatever
order it asks in (measure/search.py). The first search on each side bisects and learns the
latch's margin before DL at which a decision is just captured, and tau from that margin
against the residue. The later searches on that side run one point, predict from its margin
where capture starts, and run that point and the one below it. At tt without mismatch the 30
residue runs became 21, with every residue unchanged.

**Model's placement block at two common modes (41510a7).** The model reads the residues
resolving by DL, DL and DONE at 0.45 V and 2.3 mV only, so its block run of the placement
bench skips the 55 mV search and the full-scale cycles (PLACEMENT_PARTS). At tt that run
took 81 against 100 CPU-seconds, with the same figures at both common modes.

**Noise bench stops its transients (105b76e).** The transient only finds the integration time
(clkc to dn and dp at mid-supply), so each one stops once dn or dp is below 0.1 V. At tt the
first four common modes took 56 against 93 CPU-seconds, with the same integration times
(537.507, 435.746, 415.297 and 408.814 ps) and noise to every printed digit, and the bench's
noise_mv is unchanged at all three corners. This bench also runs inside the model bench
(each corner) and the tone bench.

**Metastability bench from a narrow bracket (e71b34a).** The interpolated trip point was 60 uV
off in the whole converter (doc/failures.rst), so it only centres a bracket 16 times the
final 13.73 uV, which two edge runs check and four halvings narrow. At tt without mismatch
the search took 8 runs in place of 17 and gave -175.2 to -161.5 uV, where the old search
(stopped after its search) gave -178.5 to -164.8 uV; bracket_uv stays 13.7329, the trip
frame is forced with 8 bits and code 128, and the +1 LSB frame is not forced. Over the
mismatch samples at tt, whose trip points lie up to about 3 mV from zero, the bracket held
the trip point in sample 2 (+149.9 to +163.6 uV, from +204.8 uV interpolated) but not in
samples 1 and 3, which fell back to the search from 1 LSB and so cost four runs more than
before; the pair of runs should follow the interpolated point, as in the placement bench,
before the bracket is set.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

The values of ``spec/values.csv`` of the before and after runs of each bench were compared
row by row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Values equal
     - Where they differ
   * - placement
     - tt
     - 65 of 70
     - five residues by one grid step (14%)
   * - placement
     - ss_cold
     - 69 of 70
     - one residue by one grid step
   * - placement
     - ff_hot
     - 68 of 70
     - two residues by one grid step
   * - offset
     - tt
     - 14 of 31
     - offset_sigma 2.2738 and 2.2735 mV; offset_shift by at most 11.7 uV
   * - tone
     - tt
     - agreement 1 LSB, 1 frame differing, model SNDR 50.85 dB
     - none
   * - offset
     - ss_cold
     - 2 of 11
     - offset_shift by at most 9.6 uV
   * - offset
     - ff_hot
     - 4 of 11
     - offset_shift by at most 8.6 uV
   * - comp_noise
     - all three
     - 3 of 3
     - none
   * - model
     - tt
     - sndr_nominal 49.38 dB, model_placement_first and _last 0.2475 and 0.3408 mV (nominal run)
     - before has no samples; after, sndr 49.27 to 49.34 dB over the four samples

A residue moves by one grid step when the trip point it is measured from moves across the
step's edge. In seven of the eight differing residues the trip point moved by 5 to 11 uV, in
the direction that moves the residue as it moved. In the eighth (ff_hot, sample 9, 0.45 V,
positive side) the trip point moved by 0.5 uV, and the grid point at 0.53 mV gave rdy at DONE
0.58 V before and 0.68 V after, both within 0.1 V of vdd/2, so that point lies on the edge
of capture. Each trip point is held within its tolerance, so two searches may differ by up to
twice it (16 uV in placement, 20 uV in offset, 40 uV in a shift); the offset shifts moved by
at most 11.7 uV and the sigma over 30 samples by 0.3 uV.

The model bench's nominal run at tt gave the same figures before and after. Its four
samples had no before run; their SNDR of 49.27 to 49.34 dB equals that of the CI run of
4b0c1f3 at tt. At ss_cold they gave 49.28 to 49.34 dB (the same as that CI run) and at
ff_hot 49.32 to 49.39 dB (49.32 to 49.38 dB there). The metastability bench's five runs at
tt met every row, with bracket_uv 13.7329 in each, the trip frame forced with 8 bits and no
code error, and the +1 LSB frame not forced.

The tone bench's transistor frames are unchanged. Its model ran on parameters that differ
from 9e8de84's only in the trip points at the eight common modes, by at most 6 uV (the model
bench's nominal run at tt on 9e8de84 against the tone bench's own block run on e71b34a); the
model on the before parameters and the after run's transistor record (Icarus, by hand) gives
the same agreement, frames and SNDR.

What was not run
----------------

- The whole ``.ci/run`` with these cuts alone; the whole CI run after them is given below.
- Before figures of the tone bench, of the model bench (except its nominal run at tt), of the
  metastability bench and of convert, midrail, sampler, cdac, tau, logic and flow, and of the
  comparator, deadline and detector configurations. The estimates written in signoff/pending at 9e8de84 stand for them:
  tone about 47 CPU-minutes, model about 60, metastability 41, convert 40.
- After figures of the metastability bench at ss_cold and ff_hot. Its nominal run alone at
  tt took 5.9 CPU-minutes (build/cpu/try/meta2); with two of its four samples falling back
  to the full search, the bench at tt took 27.8.
- ``make test`` took 12.9 CPU-seconds (e71b34a, 180 passed) and ``make layout`` 8.4
  CPU-seconds (9e8de84). The flow bench was not timed here; doc/flow.rst gives about 64 CPU-seconds.

The cuts made so far do not bring CI under 150 CPU-minutes. The largest parts left are the
tone bench's transistor frames, the convert bench, the placement bench's residue searches
and cycles, and the offset bench's fallbacks to the bisection, which a moving bracket like
the placement bench's would avoid.
