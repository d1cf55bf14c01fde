Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges, where one corner
of the process meets the other end of temperature, supply or passives. The configuration is
crossings/crossings.toml, with the comparator, deadline and detector extracted from their
layouts (capacitance) and the sampler and CDAC on their schematics; it has no rows, so the
figures are recorded here and gate nothing.

Run: ``make crossings`` (``signoff sim crossings/crossings.toml BENCH --corner C --samples 0``
for each bench and corner, outputs in build/crossings), on commit 6119e84, 2026-12-25,
22.7 minutes on 8 cores (66 CPU-minutes). Every run finished; none failed. The placement runs
at ss_cold_low and ss_cold_high were repeated on the same commit after the trip search was
narrowed, and those figures are given.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Passives
   * - ss_cold_low
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - ff_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs

.. list-table:: Figures (extracted comparator, deadline and detector; schematic sampler and CDAC)
   :header-rows: 1

   * - Figure (bench)
     - Budget
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Residue resolving by DL, least to most over 0.45 V, 55 mV, 2.3 mV and both signs, mV (placement)
     - 0.1 to 1.5
     - 0.47 to 1.01
     - 0.15 to 0.32
     - 0.53 to 0.78
     - 0.22 to 0.36
     - 0.32 to 0.53
   * - Trip point at 0.45 V, 55 mV, 2.3 mV, mV (placement)
     -
     - -0.15, -0.21, -0.22
     - -0.18, -0.22, -0.22
     - -0.15, -0.11, -0.08
     - -0.16, -0.13, -0.12
     - -0.16, -0.12, -0.10
   * - DL after CLKC at the MSB common mode, ns (placement)
     - 2
     - 1.67
     - 0.81
     - 0.96
     - 1.13
     - 0.73
   * - DL after CLKC at full scale, ns (placement)
     - 2
     - 1.08
     - 0.67
     - 0.77
     - 0.89
     - 0.60
   * - Wrong or unready captures and reset levels (placement)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - tau at 0.45 V and 2.3 mV, ps (tau)
     - 60 (row at ss_cold only)
     - 53.2, 54.4
     - 24.6, 25.0
     - 27.1, 27.3
     - 33.5, 33.9
     - 20.8, 20.9
   * - Comparator noise, worst of eight common modes, mV rms (comp_noise)
     - 1.2
     - 0.24
     - 0.27
     - 0.35
     - 0.30
     - 0.31
   * - Sampler SFDR, dB (sampler)
     - 60
     - 81.7
     - 93.0
     - 88.6
     - 90.3
     - 91.6
   * - Wrong levels after clkc at mid-rail (midrail)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Supply current while clkc is at mid-rail, uA (midrail)
     -
     - 25.6
     - 107.4
     - 104.5
     - 89.4
     - 179.4

Every figure is inside its budget at every crossing. The residue resolving by DL is largest
at ss, 1.08 V and -40 C (1.01 mV at the LSB common mode), the same corner as the project's
ss_cold, and smallest at ss and -40 C with the supply at 1.32 V (0.15 mV), where the latch is
fastest against the deadline's chain. Both ends lie about a factor of 1.5 inside the budget's
bounds in these nominal runs. No crossing was run with mismatch. Over mismatch (placement
rows, 10 samples at tt, ss_cold and ff_hot) the extremes are 0.17 and 1.48 mV, and at tt the
least sample sat at 0.77 of the nominal figure; the same ratio would put ss_cold_high near
0.11 mV, so that crossing is the one nearest the lower bound.
