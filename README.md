# barmeta

barmeta is an 8-bit, 10 MS/s differential SAR ADC for the I/Q baseband of a low-IF
receiver, on the open IHP SG13G2 PDK. Its comparator never hands the register an undefined
bit. Every decision ends at a deadline that an inverter chain, started by the comparator's own
preamp and loaded like the latch, places a fixed number of latch time constants after the
preamp has finished. A decision that is not ready by then is replaced by a default bit and
flagged, so a flagged residue is always below 1 LSB and the DAC never sees a mid-rail level.

## Design

```
            trk                          swp[6:0]              clkc
             |                              |                    |
 vinp --50R--[sampler]--topp--------+--[cdac p]--vref    +-------+--------+
                                    |                    |                |
                                    +--inp[comparator]outp,outn--[detector]--rdy, bit--+
                                    +--inn     |  prep, pren         ^ dl              |
 vinn --50R--[sampler]--topn--------+          +------[deadline]-----+--done----+      |
             |                      |                                           |      |
            trk                 [cdac n]--vref                                  v      v
                                    |                                       [sar_ctrl, sg13g2_stdcell]
                                 swn[6:0]                                   clk rst_n -> code, valid,
                                                                            flag, forced[7:0]
```

The input is sampled on the top plates of the two CDAC halves by a bootstrapped NMOS switch on
each side, with every bottom plate at VREF (0.9 V). The MSB is decided on the sampled input;
after each later decision the higher side drops one capacitor to ground, largest first
(monotonic switching), so the comparator's input common mode falls from 0.45 V towards 0 V
during a conversion. The comparator is a PMOS-input integrating preamp into a double-tail
latch whose tail is enabled as soon as either preamp output leaves its reset level. The
deadline copies that enable, runs an inverter chain loaded like the latch nodes and gives DL
and, about 0.4 ns later, DONE. On DL the detector captures READY (one latch output clearly
high and the other clearly low) and the decision in a transistor latch beside the comparator.
The conversion control loads `rdy ? bit : 1` on DONE and marks the decision forced when rdy
is low. The default bit is 1.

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

RESULTS_TABLE

## Use

Two commands set up a fresh machine and run the main job and the tests:

    make sim     # the whole converter at the typical corner: codes and figures
    make test    # unit tests of the measurements and the frame test of the conversion control

Both build what they need: a Python environment in build/venv (numpy, scipy, pytest,
matplotlib and the project's `measure` package) and the Icarus builds of the conversion
control in build/rtl. CI runs `.ci/run`.

The project needs `signoff`, the sign-off command installed on this machine. Only a last line
of SIGNOFF PASS from `signoff run signoff/barmeta.toml` is signed off. Items not met or not
built yet are listed in signoff/pending, which CI prints.

## Documents

- doc/design_review.rst: findings of the reviews of the plan and what covers each.
- doc/failures.rst: design failures met, with cause and fix.
