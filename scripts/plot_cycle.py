"""One decision cycle at tt and ss_cold: the MSB cycle of the metastability bench's +1 LSB
frame, from CLKC's rise to the next one.

Writes doc/decision_cycle.png from the runs of `signoff run signoff/barmeta.toml` (or
`signoff sim signoff/barmeta.toml metastability --corner C` and `... capture --corner C`),
whose folders are given as RUN[/CORNER], default build/signoff/barmeta/spec.
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.frames import read_log  # noqa: E402
from measure.settle import crossing  # noqa: E402
from measure.wrdata import read_table  # noqa: E402

PERIOD = 100e-9 / 12
MSB_CYCLE = 7 * PERIOD               # the metastability bench's first decision cycle
CORNERS = ("tt", "ss_cold")
SIGNALS = (("v(clkc)", "CLKC"), ("v(xcore.outp)", "outp"), ("v(xcore.outn)", "outn"), ("v(dl)", "DL"),
           ("v(rdy)", "rdy"), ("v(swp6)", "swp6"))


def boundary(capture_log):
    """The capture's boundary after DL, s, the later of its two sides, from the capture bench's log."""
    found = [float(value) for value in re.findall(r"^boundary_[pn]_after_dl_ps = ([-0-9.eE+]+)$", capture_log.read_text(), re.M)]
    if len(found) != 2:
        raise ValueError(f"{capture_log} gives no boundary for both sides")
    return max(found) * 1e-12


root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/barmeta/spec")
figure, axes = plt.subplots(2, len(CORNERS), figsize=(9.6, 5.4), dpi=100, sharex=True,
                            gridspec_kw={"height_ratios": [3, 2]})
for column, corner in enumerate(CORNERS):
    run = root / "metastability" / corner / "one_lsb"
    names = [name for name, _ in SIGNALS] + ["v(xcore.topp)", "v(xcore.topn)"]
    table = read_table(run / "waves.txt", names)
    _, edges = read_log(run / "frames.log")
    times = table["time"]
    vdd = float(np.max(table["v(clkc)"]))
    rise = crossing(times, table["v(clkc)"], vdd / 2, MSB_CYCLE - 0.5e-9, True)
    after = crossing(times, table["v(clkc)"], vdd / 2, rise + 1e-9, rising=False)
    next_rise = crossing(times, table["v(clkc)"], vdd / 2, after, True)
    dl = crossing(times, table["v(dl)"], vdd / 2, rise, True)
    done = [edge.time_ps * 1e-12 for edge in edges if rise < edge.time_ps * 1e-12 < next_rise]
    if len(done) != 1:
        raise SystemExit(f"{run}: {len(done)} DONE edges in the MSB cycle")
    edge = boundary(root / "capture" / corner / "command.log")

    chosen = (times >= rise - 0.2e-9) & (times <= next_rise + 0.3e-9)
    shown = (times[chosen] - rise) * 1e9
    top = axes[0, column]
    for name, label in SIGNALS:
        top.plot(shown, table[name][chosen], label=label, linewidth=1.1)
    top.axvline((dl + edge - rise) * 1e9, color="grey", linestyle=":", linewidth=1)
    top.text((dl + edge - rise) * 1e9, 1.02 * vdd, " boundary", fontsize=7, color="grey", va="bottom")
    top.axvline((done[0] - rise) * 1e9, color="black", linestyle="--", linewidth=1)
    top.text((done[0] - rise) * 1e9, 1.02 * vdd, " DONE", fontsize=7, va="bottom")
    top.set_title(f"{corner}", fontsize=9)
    top.set_ylabel("V")
    top.grid(alpha=0.3)

    # top plates' difference against its value just before the next CLKC, in LSB
    difference = table["v(xcore.topp)"] - table["v(xcore.topn)"]
    final = float(np.interp(next_rise - 0.05e-9, times, difference))
    bottom = axes[1, column]
    bottom.plot(shown, (difference[chosen] - final) / (1.8 / 256), color="tab:purple", linewidth=1.1)
    bottom.axhspan(-0.25, 0.25, color="tab:green", alpha=0.2)
    bottom.axvline((next_rise - rise) * 1e9, color="grey", linestyle=":", linewidth=1)
    bottom.set_ylim(-2, 2)
    bottom.set_ylabel("topp - topn, LSB")
    bottom.set_xlabel("time after CLKC rises (ns)")
    bottom.grid(alpha=0.3)

axes[0, 0].legend(loc="center right", fontsize=7)
figure.suptitle("MSB decision of the +1 LSB frame, extracted comparator, deadline, detector", fontsize=9)
figure.tight_layout()
figure.savefig("doc/decision_cycle.png")
