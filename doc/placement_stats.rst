Placement over mismatch
=======================

The residue that just resolves by DL decides how close to its metastable point the latch may
be left before a decision is forced. CI holds it within 0.1 to 1.5 mV over ten fixed-seed
samples at each corner. A longer sweep, ``make placement-stats``, runs the placement bench
over 30 samples at each corner and asks that the mean plus and minus three standard
deviations lie inside the same window at every common mode and side.

The table below is the sweep of commit 75a0555 (the comparator, deadline and detector
extracted, ``make placement-stats`` on eight cores, 2026-12-26, its tt corner run again on its
own after its first pass, niced beside a CI run, timed out in 7 of 31 runs), typed out by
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
     - 0.166
     - 0.056
     - -0.004
     - 0.335
     - no
   * - tt
     - 0.45 V, below
     - 30
     - 0.181
     - 0.059
     - 0.002
     - 0.359
     - no
   * - tt
     - 55 mV, above
     - 30
     - 0.184
     - 0.060
     - 0.005
     - 0.364
     - no
   * - tt
     - 55 mV, below
     - 30
     - 0.213
     - 0.077
     - -0.017
     - 0.443
     - no
   * - tt
     - 2.3 mV, above
     - 30
     - 0.208
     - 0.068
     - 0.003
     - 0.412
     - no
   * - tt
     - 2.3 mV, below
     - 30
     - 0.240
     - 0.086
     - -0.017
     - 0.497
     - no
   * - ss_cold
     - 0.45 V, above
     - 30
     - 0.158
     - 0.059
     - -0.018
     - 0.333
     - no
   * - ss_cold
     - 0.45 V, below
     - 30
     - 0.167
     - 0.064
     - -0.026
     - 0.359
     - no
   * - ss_cold
     - 55 mV, above
     - 30
     - 0.275
     - 0.104
     - -0.036
     - 0.587
     - no
   * - ss_cold
     - 55 mV, below
     - 30
     - 0.287
     - 0.103
     - -0.022
     - 0.597
     - no
   * - ss_cold
     - 2.3 mV, above
     - 30
     - 0.312
     - 0.117
     - -0.038
     - 0.661
     - no
   * - ss_cold
     - 2.3 mV, below
     - 30
     - 0.325
     - 0.118
     - -0.031
     - 0.680
     - no
   * - ff_hot
     - 0.45 V, above
     - 30
     - 0.609
     - 0.162
     - 0.124
     - 1.094
     - yes
   * - ff_hot
     - 0.45 V, below
     - 30
     - 0.650
     - 0.209
     - 0.024
     - 1.275
     - no
   * - ff_hot
     - 55 mV, above
     - 30
     - 0.730
     - 0.184
     - 0.179
     - 1.281
     - yes
   * - ff_hot
     - 55 mV, below
     - 30
     - 0.779
     - 0.253
     - 0.022
     - 1.537
     - no
   * - ff_hot
     - 2.3 mV, above
     - 30
     - 0.812
     - 0.206
     - 0.194
     - 1.430
     - yes
   * - ff_hot
     - 2.3 mV, below
     - 30
     - 0.889
     - 0.286
     - 0.030
     - 1.749
     - no

Over the sweep the residues lie at 0.078 to 0.47 mV at tt, 0.061 to 0.69 mV at ss_cold and
0.32 to 1.69 mV at ff_hot, so samples leave the window at both ends, and only three of the
eighteen three-sigma bands (ff_hot, above the trip) lie inside it. Sigma is about 35% of the
mean at every corner and common mode (27% with the previous detector), and ff_hot's mean is
about three times tt's and ss_cold's. The window's factor of 15 cannot hold both: the corner spread of the
deadline's delay against the latch's, and the spread over mismatch, must come down before DL
is placed again. This is open in signoff/pending as placement-margin, with the three rows
over ten samples that CI misses.
