Placement over mismatch
=======================

The residue that just resolves by DL decides how close to its metastable point the latch may
be left before a decision is forced. CI holds it within 0.1 to 1.5 mV over ten fixed-seed
samples at each corner. A longer sweep, ``make placement-stats``, runs the placement bench
over 30 samples at each corner and asks that the mean plus and minus three standard
deviations lie inside the same window at every common mode and side.

The table below is the sweep of commit b0bdc9e (the comparator, deadline and detector
extracted, ``make placement-stats`` on 4 cores, 2026-12-25), typed out by
scripts/placement_stats.py. The bench reports each residue on its 14% search grid, so the
spread includes up to half a grid step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode, side
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Inside 0.1 to 1.5 mV
   * - tt
     - 0.45 V, above
     - 30
     - 0.267
     - 0.071
     - 0.053
     - 0.481
     - no
   * - tt
     - 0.45 V, below
     - 30
     - 0.216
     - 0.055
     - 0.051
     - 0.382
     - no
   * - tt
     - 55 mV, above
     - 30
     - 0.313
     - 0.080
     - 0.073
     - 0.554
     - no
   * - tt
     - 55 mV, below
     - 30
     - 0.263
     - 0.066
     - 0.065
     - 0.460
     - no
   * - tt
     - 2.3 mV, above
     - 30
     - 0.344
     - 0.086
     - 0.085
     - 0.603
     - no
   * - tt
     - 2.3 mV, below
     - 30
     - 0.296
     - 0.074
     - 0.074
     - 0.518
     - no
   * - ss_cold
     - 0.45 V, above
     - 30
     - 0.544
     - 0.170
     - 0.033
     - 1.055
     - no
   * - ss_cold
     - 0.45 V, below
     - 30
     - 0.452
     - 0.116
     - 0.103
     - 0.800
     - yes
   * - ss_cold
     - 55 mV, above
     - 30
     - 0.907
     - 0.228
     - 0.222
     - 1.593
     - no
   * - ss_cold
     - 55 mV, below
     - 30
     - 0.770
     - 0.196
     - 0.180
     - 1.359
     - yes
   * - ss_cold
     - 2.3 mV, above
     - 30
     - 1.031
     - 0.260
     - 0.252
     - 1.810
     - no
   * - ss_cold
     - 2.3 mV, below
     - 30
     - 0.858
     - 0.201
     - 0.254
     - 1.462
     - yes
   * - ff_hot
     - 0.45 V, above
     - 30
     - 0.500
     - 0.130
     - 0.109
     - 0.892
     - yes
   * - ff_hot
     - 0.45 V, below
     - 30
     - 0.406
     - 0.107
     - 0.084
     - 0.728
     - no
   * - ff_hot
     - 55 mV, above
     - 30
     - 0.595
     - 0.149
     - 0.148
     - 1.042
     - yes
   * - ff_hot
     - 55 mV, below
     - 30
     - 0.489
     - 0.125
     - 0.114
     - 0.864
     - yes
   * - ff_hot
     - 2.3 mV, above
     - 30
     - 0.671
     - 0.170
     - 0.162
     - 1.180
     - yes
   * - ff_hot
     - 2.3 mV, below
     - 30
     - 0.549
     - 0.145
     - 0.114
     - 0.985
     - yes

Every sample of the sweep stays inside the window (tt 0.17 to 0.53 mV, ss_cold 0.36 to
1.48 mV, ff_hot 0.24 to 1.15 mV), but the three-sigma band does not: at tt it reaches down
to 0.05 mV at the first decision's common mode, and at ss_cold up to 1.81 mV at the last.
The two ends differ by about a factor of 36 against the window's 15, so no placement of DL
fits both, and the spread itself must come down (the timing mismatch between the deadline's
chain and the latch, about 27% of the residue at one sigma). This is open in
signoff/pending as placement-margin.
