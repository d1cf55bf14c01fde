"""Latch outputs, DL and rdy in the MSB cycle of the metastability bench's trip frame.

Writes doc/trip_point.png from a run of `signoff sim signoff/barmeta.toml metastability --corner tt`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.wrdata import read_table  # noqa: E402

run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/barmeta.sim.metastability/spec/metastability/tt")
table = read_table(run / "trip/waves.txt", ["v(clkc)", "v(xcore.outp)", "v(xcore.outn)", "v(dl)", "v(rdy)"])
period = 100e-9 / 12
start = 7 * period - 0.2e-9
chosen = (table["time"] >= start) & (table["time"] <= start + 3.5e-9)
time = (table["time"][chosen] - start - 0.2e-9) * 1e9

figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
for name, label in (("v(clkc)", "CLKC"), ("v(xcore.outp)", "outp"), ("v(xcore.outn)", "outn"), ("v(dl)", "DL"), ("v(rdy)", "rdy")):
    axis.plot(time, table[name][chosen], label=label, linewidth=1.2)
axis.set_xlabel("time after the MSB cycle starts (ns)")
axis.set_ylabel("V")
axis.set_title("MSB decision at the trip point, tt, extracted comparator, deadline, detector", fontsize=9)
axis.legend(loc="center right", fontsize=8)
axis.grid(alpha=0.3)
figure.tight_layout()
figure.savefig("doc/trip_point.png")
