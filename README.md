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
  vinn -50R-> [sampler] --topn--+--> [cdac n] <-- vref                                      |
                  |                      |                                                  v
                 trk                  swn[6:0]          clk, rst_n -->  [sar_ctrl, sg13g2_stdcell]
                                                                        DONE = clkc's fall + delay cell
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
weak copy of the latch input follows it into a minimum-length inverter stage loaded like a
latch node, which slows down with tau over the corners, and gives DL. From DL the detector
opens a window one more such stage long, in which the ready condition (one latch output high
and the other clearly low) and its complement steer a current-mode latch for each side. The
latches regenerate on their own from the window's end and hold rdy and the decision until the
next evaluation clears them (while clkc is high and DL has not come), so neither clkc's fall
nor DL's fall can flip them. The conversion control makes DONE from clkc's fall through an
inverter and the kit's delay cell sg13g2_dlygate4sd3_1, loads `rdy ? bit : 1` on DONE and
marks the decision forced when rdy is low. The default bit is 1. The DAC then moves and
settles in the second half of the cycle.

A frame is 12 cycles of the 120 MHz clock: tracking from the falling edge of cycle 11 to the
falling edge of cycle 2, eight decisions in cycles 3 to 10 (CLKC from the kit's clock gate)
and the output in cycle 11, where `valid` is high. The clock's duty cycle must lie within 45
to 55%: its high phase is the comparator's and the capture's, its low phase the DAC's.

| Block | File | Ports |
|---|---|---|
| sampler | spice/sampler.spice | vin vout trk vdd vss |
| cdac | spice/cdac.spice | top sw6..sw0 vref vdd vss |
| comparator | spice/comparator.spice | inp inn clkc outp outn prep pren vdd vss |
| deadline | spice/deadline.spice | prep pren clkc dl vdd vss |
| detector | spice/detector.spice | outp outn dl clkc rdy bit vdd vss |
| core | spice/barmeta_core.spice | vinp vinn trk clkc swp6..0 swn6..0 dl rdy bit vref vdd vss |
| sar_ctrl | rtl/sar_ctrl.sv | clk rst_n rdy decision, trk clkc swp swn code valid flag forced |

| Quantity | Value |
|---|---|
| Full scale | 1.8 Vppd (2 x VREF), LSB 7.03 mV |
| Input common mode | 0.45 V |
| CDAC per side | 64, 32, 16, 8, 4, 2, 1 switched 40 fF units and a 5.7 fF terminal capacitor |
| Supplies | VDDA and VDDD 1.2 V (1.08 to 1.32 V), VREF 0.9 V |
| Default bit | 1 |

## Results

The datasheet (doc/datasheet.rst) gives every figure by corner, with its source and run. The
main ones, from the CI run named there:

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR at 4.949 MHz, -0.5 dBFS, 4 mismatch samples | 47 dB | 49.32 to 49.37 | 49.24 to 49.36 | 49.32 to 49.37 | model |
| Model against transistors, 64 frames of 4.84375 MHz | 1 LSB | 1 | | | tone |
| Code error over 19 held levels, and after the supply ramp | 1 LSB | 0, 0 | 0, 0 | 0, 0 | transistors |
| Comparator noise (.noise estimate, worst common mode) | 1.2 mV rms | 0.31 | 0.24 | 0.35 | extracted |
| Latch tau at -40 C and 85 C | 60 ps | | 54.4, 45.9 | | extracted |
| Residue resolving by DL, nominal and 10 samples (three rows open, signoff/pending) | 0.1 to 1.5 mV | 0.08 to 0.32 | 0.06 to 0.47 | 0.41 to 1.15 | extracted |
| Capture time constant; mean time between register inputs in transition, at 45% duty | 10^3 years | 34.6 ps; 10^23.0 years | 48.5 ps; 10^6.0 years (10^5.6 over 10 samples), the capture bench's upper bound | 27.1 ps; 10^36.2 years | extracted |
| DAC's MSB-1 step: time to spare before the next CLKC at 55% duty | 0.5 ns | 1.47 | 0.57 | 1.98 | schematic |
| Sampler SFDR | 60 dB | 90.9 | 81.6 | 92.4 | schematic |
| Analog supply and reference power | 120 uW | 112.7 | | | transistors |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL |
| Routed slack, setup and hold (flow's slow and fast corners) | 0 ns | 0.81, 0.40 slow; 1.97, 0.14 fast | | | routed |

Figures from the whole sign-off run of commit 2ee4876 (`signoff run signoff/barmeta.toml` on
its tree, 2026-12-26, on eight cores): 53 of 58 spec items met and 3 of 3 planted faults
caught. The five missed were three placement rows over samples (a few samples at 0.06 to
0.09 mV, below the 0.1 mV floor), now in signoff/pending, and the two capture rows, met but
still listed there then. The CI run of 75a0555 (`.ci/run` on a clean clone with an empty
HOME, 49 minutes and 333 CPU-minutes on eight cores) gave the same figures and ended SIGNOFF
OPEN for barmeta (53 of 56, the three placement rows open) and SIGNOFF PASS for comparator,
deadline and detector.

At ss_cold the capture bench takes DONE from the kit's slow Liberty at 125 C and CLKC as an
ideal edge, so its mean time is an upper bound: with DONE's cells at -40 C and CLKC from the
clock gate, the ss_cold mean time at 45% duty was seen failing the 10^3-year row (datasheet,
"Capture and the register").

The metastability rows read forced[7], the MSB decision's own forced bit: at the trip point
plus 1 LSB the input sits on the 128/129 transition, so the LSB decision is forced and the
flag pin is high in that frame (tt: code 129, forced 00000001). The convert bench shows the
flag pin low at the code centres, where no residue is near a threshold.

The first plot below is the MSB cycle of the trip frame at tt (metastability bench, extracted
comparator, deadline and detector, sign-off run of 2ee4876): the latch decides after DL has
risen, past the capture's boundary, so rdy stays low and the MSB is forced. The second is one
whole decision cycle of the +1 LSB frame at tt and ss_cold in the same run: rdy settles long
before DONE, and the top plates settle within 0.25 LSB before the next CLKC
(`scripts/plot_cycle.py`).

![MSB decision at the trip point](doc/trip_point.png)

![One decision cycle](doc/decision_cycle.png)

## Layout

The comparator, deadline and detector are drawn by KLayout scripts (layout/*.py) from the
kit's PCells, and `make layout` writes build/gds/CELL.gds. Each has its own sign-off
configuration (signoff/comparator.toml, deadline.toml, detector.toml: DRC in the kit's deck,
LVS, capacitance extraction and one bench on the block alone), and the converter's benches
use their extracted netlists. layout/rules.py measures LU.b and the wide-metal spacing rules
on the three layouts (`make layout-rules`).

Sizes and areas from `make layout` on this version (the bounding boxes that the area rows
read).

| Cell | Size | Area | Matching |
|---|---|---|---|
| comparator | 30.86 x 37.61 um | 1160.6 um2 | input pair common-centroid in two columns with dummies, latch inputs interdigitated with dummies, matched devices in one orientation |
| deadline | 17.71 x 6.37 um | 112.8 um2 | one row; start gate's two NMOS in one orientation |
| detector | 26.31 x 16.16 um | 425.2 um2 | two rows; the two captures mirror images about the centre line, each with its set inverters beside it, and the two conditions above them mirrored the same way |

![comparator](doc/comparator_layout.png)

## Use

Two commands set up a fresh machine and run the main job and the tests:

    make sim     # the whole converter at the typical corner, drawn cells extracted: codes and figures
    make test    # unit tests of the measurements, the frame test of the conversion control

Both build what they need: a Python environment in build/venv (numpy, scipy, pytest,
matplotlib, klayout and the project's `measure` and `model` packages), the Icarus builds of
the conversion control and of the model's testbenches in build/rtl and build/model and, for
`make sim`, the drawn cells in build/gds. CI runs `.ci/run`.

The project needs tools that come with this machine: `signoff`, the sign-off command,
OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME (the flow bench), ngspice,
Icarus Verilog and KLayout. Only a last line of SIGNOFF PASS from
`signoff run signoff/barmeta.toml` is signed off. Items not met or not built yet are listed
in signoff/pending, which CI prints.

| Bench | What it runs | Rows |
|---|---|---|
| comp_noise, tau, offset, placement, midrail | comparator, deadline and detector, extracted | comp_noise, tau, offset_sigma, offset_shift, placement_*, deadline_*, midrail_reset |
| capture | comparator, deadline and detector, then the detector alone on the recorded latch edges | capture_mtbf, capture_mtbf_mismatch |
| sampler, cdac | samplers and CDACs on the comparator | sampler_sfdr, cdac_full_scale, cdac_weights |
| dac_settle | samplers and CDACs on the comparator, each decision's step at the clock's own pace with DONE from the kit's Liberty | dac_settle_margin |
| convert, metastability | whole converter with sar_ctrl co-simulated in Icarus | convert*, startup, power, bias_startup, meta_* |
| model | block runs at the corner and sample, then the model on 4096 frames | sndr, sndr_stretch, sndr_nominal, model_placement_* |
| tone | 64 frames of the whole converter against the model | agreement |
| logic | sar_ctrl around the model in Icarus, with the reset cases | logic_bench, logic_reset |
| flow | stock OpenROAD flow of sar_ctrl, slow and fast corners | flow_drc, slack_*, logic_power, area_logic |

## Documents

- doc/design_review.rst: findings of the reviews of the plan and what covers each.
- doc/failures.rst: design failures met, with cause and fix.
- doc/datasheet.rst: the converter's characteristics, spectra, placement, layouts, power and
  open items.
- doc/flow.rst: the conversion control's stock OpenROAD flow and its constraints.
- doc/placement_stats.rst: the residue resolving by DL over 30 mismatch samples a corner
  (`make placement-stats`).
- doc/crossings.rst: the blocks' shortest benches at the crossings of the ranges (`make crossings`).
- doc/ci.rst: CPU time of CI's benches by corner, and what cut it.
