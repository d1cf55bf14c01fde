# barmeta

barmeta is an 8-bit, 10 MS/s differential SAR ADC for the I/Q baseband of a low-IF
receiver, on the open IHP SG13G2 PDK. Its comparator never hands the register an undefined
bit. Every decision ends at a deadline that an inverter chain, started by the comparator's own
preamp and loaded like the latch, places a fixed number of latch time constants after the
preamp has finished. A decision that is not ready by then is replaced by a default bit and
flagged, so a flagged residue is always below 1 LSB and the DAC never sees a mid-rail level.

## Design

```
                 trk                  swp[6:0]
                  |                      |
  vinp -50R-> [sampler] --topp--+--> [cdac p] <-- vref -50R-
                                |
                                +--inp                 outp,outn
                                   [comparator] ------------------> [detector] --rdy, bit--+
                                +--inn   | prep,pren                   ^ dl                 |
                                |        +-------> [deadline] --dl-----+                    |
  vinn -50R-> [sampler] --topn--+--> [cdac n] <-- vref   |                                  |
                  |                      |               +--done------------------------+   |
                 trk                  swn[6:0]                                          v   v
                                                          clk, rst_n -->  [sar_ctrl, sg13g2_stdcell]
                                                                          --> trk, clkc, swp, swn,
                                                                              code, valid, flag, forced
```

The input is sampled on the top plates of the two CDAC halves by a bootstrapped NMOS switch on
each side, with every bottom plate at VREF (0.9 V). The MSB is decided on the sampled input.
After each later decision the higher side drops one capacitor to ground, largest first
(monotonic switching), and the comparator's input common mode falls from 0.45 V to about
2.3 mV at the last decision.

The comparator keeps its gain, and so its trip point and its placement against DL, over that
whole range. Its PMOS input pair has a current-limited tail, 40 times a diode-and-long-NMOS
bias, switched on with clkc and off again once either output has risen, and integrates into
its own small reset capacitance. An NMOS second stage at L = 0.5 um discharges two precharged
nodes (dn, dp) while the preamp outputs are still at 0.2 to 0.45 V, where the pair is
saturated at every common mode, and dn and dp drive the inputs of a PMOS-input StrongARM
latch (cross NMOS at L = 0.3 um for the lowest threshold at ss and -40 C). The resets are
staggered along a clock chain so that no stage conducts into the next one's reset.

The deadline's start gate is a scaled copy of the second stage on both preamp outputs, and a
weak copy of the latch input follows it into seven minimum-length inverter stages loaded like
the latch nodes, which slow down with tau over the corners; they give DL and, 0.4 to 0.6 ns
later (placement bench, extracted, CI run of 417fc4f), DONE. On DL the detector captures READY (one latch output clearly high and
the other clearly low) and the decision in a precharged capture beside the comparator. The
conversion control loads `rdy ? bit : 1` on DONE and marks the decision forced when rdy is
low. The default bit is 1.

A frame is 12 cycles of the 120 MHz clock: tracking from the falling edge of cycle 11 to the
falling edge of cycle 2, eight decisions in cycles 3 to 10 (CLKC from the kit's clock gate)
and the output in cycle 11, where `valid` is high.

| Block | File | Ports |
|---|---|---|
| sampler | spice/sampler.spice | vin vout trk vdd vss |
| cdac | spice/cdac.spice | top sw6..sw0 vref vdd vss |
| comparator | spice/comparator.spice | inp inn clkc outp outn prep pren vdd vss |
| deadline | spice/deadline.spice | prep pren clkc dl done vdd vss |
| detector | spice/detector.spice | outp outn dl clkc rdy bit vdd vss |
| core | spice/barmeta_core.spice | vinp vinn trk clkc swp6..0 swn6..0 dl done rdy bit vref vdd vss |
| sar_ctrl | rtl/sar_ctrl.sv | clk rst_n done rdy decision, trk clkc swp swn code valid flag forced |

| Quantity | Value |
|---|---|
| Full scale | 1.8 Vppd (2 x VREF), LSB 7.03 mV |
| Input common mode | 0.45 V |
| CDAC per side | 64, 32, 16, 8, 4, 2, 1 switched 40 fF units and a 5.7 fF terminal capacitor |
| Supplies | VDDA and VDDD 1.2 V (1.08 to 1.32 V), VREF 0.9 V |
| Default bit | 1 |

## Results

Figures from the CI run of commit 417fc4f on a clean clone (`.ci/run` with an empty HOME,
2026-12-25: 38 minutes and 246 CPU-minutes on 8 cores, last lines SIGNOFF OPEN for barmeta
with only the pending rows open, SIGNOFF PASS for comparator, deadline and detector). The
comparator, deadline and detector are their extracted layouts (capacitance) in every bench;
the sampler and the CDAC are still schematics, so signoff marks the whole-converter rows "met
on the schematic". Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and
ff_hot (ff, 1.32 V, 85 C, passives bcs). Mismatch figures are least to greatest over the
fixed-seed samples.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Comparator noise, .noise estimate, worst of eight common modes (extracted) | 1.2 mV rms | 0.31 | 0.24 | 0.35 | comp_noise |
| Latch tau at 0.45 V and 2.3 mV, ss at -40 C and 85 C (extracted) | 60 ps | | 53.2, 54.4 and 45.5, 46.1 | | tau |
| Bracket of the MSB trip point | 20 uV | 13.7 | 13.7 | 13.7 | metastability |
| Flag at the trip point | 1 | 1 | 1 | 1 | metastability |
| Decisions completed in the trip frame | 8 | 8 | 8 | 8 | metastability |
| Code error at the trip point | 1 LSB | 0 | 0 | 0 | metastability |
| Flag at +1 LSB | 0 | 0 | 0 | 0 | metastability |
| Sampler SFDR, 4.84375 MHz, 64 held samples (schematic) | 60 dB | 90.6 | 81.7 | 91.7 | sampler |
| Code error over 19 held levels (codes 1 to 254) | 1 LSB | 0 | 0 | 0 | convert |
| Code error of the first frame after the supply ramp | 1 LSB | 0 | 0 | 0 | convert |
| Analog supply and reference power | 120 uW | 104.3 |  |  | convert |
| Offset sigma, 30 mismatch samples (stretch) | 3 mV | 2.27 |  |  | offset |
| SNDR on the model, agreement, logic bench, flow | | pending | | | not built yet |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Trip-point shift, 0.45 V to 2.3 mV, 10 samples | 3.5 mV | 0.10 to 1.00 | 0.01 to 1.34 | 0.15 to 1.00 |
| Residue resolving by DL, 0.45 V, above the trip | 0.1 to 1.5 mV | 0.28 | 0.53 | 0.53 |
| The same over 10 samples | 0.1 to 1.5 mV | 0.19 to 0.47 | 0.32 to 0.89 | 0.36 to 0.89 |
| Residue resolving by DL, 0.45 V, below the trip | 0.1 to 1.5 mV | 0.22 | 0.47 | 0.41 |
| The same over 10 samples | 0.1 to 1.5 mV | 0.17 to 0.28 | 0.32 to 0.69 | 0.28 to 0.53 |
| Residue resolving by DL, 55 mV, above the trip | 0.1 to 1.5 mV | 0.32 | 0.89 | 0.61 |
| The same over 10 samples | 0.1 to 1.5 mV | 0.22 to 0.53 | 0.61 to 1.31 | 0.41 to 1.01 |
| Residue resolving by DL, 55 mV, below the trip | 0.1 to 1.5 mV | 0.28 | 0.78 | 0.53 |
| The same over 10 samples | 0.1 to 1.5 mV | 0.19 to 0.36 | 0.61 to 1.15 | 0.36 to 0.69 |
| Residue resolving by DL, 2.3 mV, above the trip | 0.1 to 1.5 mV | 0.36 | 1.01 | 0.69 |
| The same over 10 samples | 0.1 to 1.5 mV | 0.25 to 0.53 | 0.69 to 1.48 | 0.47 to 1.15 |
| Residue resolving by DL, 2.3 mV, below the trip | 0.1 to 1.5 mV | 0.32 | 0.89 | 0.61 |
| The same over 10 samples | 0.1 to 1.5 mV | 0.22 to 0.41 | 0.61 to 1.31 | 0.36 to 0.78 |
| DL after CLKC, MSB common mode, 1 LSB | 2 ns | 0.91 | 1.68 | 0.64 |
| DL after CLKC, full scale, inp high | 2 ns | 0.73 | 1.08 | 0.55 |
| DL after CLKC, full scale, inn high | 2 ns | 0.73 | 1.08 | 0.55 |
| Unready or wrong captures, levels left in reset | 0 | 0 | 0 | 0 |
| Forced decisions in the convert bench | 0 | 0 | 0 | 0 |
| Largest residue of a forced decision | 1 LSB | 0 | 0 | 0 |
| Wrong levels after clkc at mid-rail | 0 | 0 | 0 | 0 |
| Bias at the first MSB decision against the last | 5 mV | 0.37 | 0.31 | 0.35 |
| Metastability rows over 4 samples at tt: bracket, flag, bits, code error, flag at +1 LSB | as the locked rows | 13.7; 1; 8; 0; 0 | | |

Between the first and the last decision's common modes (0.45 V and 2.3 mV) the trip point moves
by at most 1.34 mV in any sample (row offset_shift, 3.5 mV), and the residue that just
resolves by DL stays within 0.17 to 1.48 mV. No decision of the convert bench was forced at any corner.
tau at ss, 1.08 V and -40 C is 54.4 ps extracted, under the 60 ps row but above the plan's
40 ps budget (signoff/pending, tau-budget; doc/failures.rst). The same benches at the
crossings of the ranges are in doc/crossings.rst.

The plot below is the MSB cycle of the trip frame at tt (metastability bench, extracted
comparator, deadline and detector, `signoff sim`): the latch decides just after DL has
risen, so rdy stays low and the MSB is forced.

![MSB decision at the trip point](doc/trip_point.png)

## Layout

The comparator, deadline and detector are drawn by KLayout scripts (layout/*.py) from the
kit's PCells, and `make layout` writes build/gds/CELL.gds. Each has its own sign-off
configuration (signoff/comparator.toml, deadline.toml, detector.toml: DRC in the kit's deck,
LVS, capacitance extraction and one bench on the block alone), and the converter's benches
use their extracted netlists. layout/rules.py measures LU.b and the wide-metal spacing rules
on the three layouts (`make layout-rules`).

Sizes and areas from `make layout` in the CI run of 417fc4f.

| Cell | Size | Area | Matching |
|---|---|---|---|
| comparator | 30.86 x 37.61 um | 1160.6 um2 | input pair common-centroid in two columns with dummies, latch inputs interdigitated with dummies, matched devices in one orientation |
| deadline | 43.23 x 6.37 um | 275.4 um2 | one row; start gate's two NMOS in one orientation, chain stages drawn once and placed as copies |
| detector | 24.89 x 7.24 um | 180.1 um2 | one row; the two captures mirror images about the centre line |

![comparator](doc/comparator_layout.png)

## Use

Two commands set up a fresh machine and run the main job and the tests:

    make sim     # the whole converter at the typical corner, drawn cells extracted: codes and figures
    make test    # unit tests of the measurements and the frame test of the conversion control

Both build what they need: a Python environment in build/venv (numpy, scipy, pytest,
matplotlib, klayout and the project's `measure` package), the Icarus builds of the conversion
control in build/rtl and, for `make sim`, the drawn cells in build/gds. CI runs `.ci/run`.

The project needs `signoff`, the sign-off command installed on this machine. Only a last line
of SIGNOFF PASS from `signoff run signoff/barmeta.toml` is signed off. Items not met or not
built yet are listed in signoff/pending, which CI prints.

## Documents

- doc/design_review.rst: findings of the reviews of the plan and what covers each.
- doc/failures.rst: design failures met, with cause and fix.
- doc/crossings.rst: the blocks' shortest benches at the crossings of the ranges (`make crossings`).
