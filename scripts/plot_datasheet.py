"""Plots of the datasheet from a sign-off run of signoff/barmeta.toml.

Writes doc/spectrum_model.png, doc/tone_record.png and doc/placement.png, which are committed.
Usage: python scripts/plot_datasheet.py [build/signoff/barmeta/spec]
"""

import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.spectra import power_bins, sfdr_db, sndr_db  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPEC = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/barmeta/spec"
DOC = ROOT / "doc"
SAMPLE_RATE = 10e6
CORNERS = ("tt", "ss_cold", "ff_hot")


def spectrum_db(codes):
    """Each bin's power against the fundamental's, dB."""
    power = power_bins(np.asarray(codes, dtype=float))
    return 10 * np.log10(np.maximum(power, 1e-30) / power.max())


def spectrum_model():
    codes = np.loadtxt(SPEC / "model/tt/codes.txt", usecols=0)
    levels = spectrum_db(codes)
    frequency = np.arange(levels.size) * SAMPLE_RATE / codes.size / 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(frequency[1:], levels[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB below the tone")
    axes.set_ylim(-120, 5)
    axes.set_title(f"model, tt, 4096 frames at -0.5 dBFS: SNDR {sndr_db(codes, 2027):.1f} dB, "
                   f"SFDR {sfdr_db(codes, 2027):.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "spectrum_model.png", dpi=90)


def tone_record():
    rows = list(csv.DictReader(open(SPEC / "tone/tt/model_record.csv")))
    frames = np.array([int(row["frame"]) for row in rows])
    transistors = np.array([int(row["transistor_code"]) for row in rows])
    model = np.array([int(row["model_code"]) for row in rows])
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.2))
    left.plot(frames, transistors, "o", markersize=3.5, label="transistors")
    left.plot(frames, model, "x", markersize=4, label="model")
    left.set_xlabel("frame")
    left.set_ylabel("code")
    left.legend(fontsize=8)
    left.set_title(f"largest difference {np.abs(model - transistors).max()} LSB", fontsize=9)
    for codes, label in ((transistors, "transistors"), (model, "model")):
        levels = spectrum_db(codes)
        right.plot(np.arange(levels.size)[1:] * SAMPLE_RATE / codes.size / 1e6, levels[1:], ".-", linewidth=0.6,
                   markersize=3, label=f"{label}: SNDR {sndr_db(codes, 31):.1f} dB")
    right.set_xlabel("frequency (MHz)")
    right.set_ylabel("dB below the tone")
    right.set_ylim(-100, 5)
    right.legend(fontsize=8)
    right.grid(alpha=0.3)
    figure.suptitle("4.84375 MHz full-scale tone, 64 frames at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "tone_record.png", dpi=90)


def values():
    found = defaultdict(lambda: defaultdict(list))
    for row in csv.DictReader(open(SPEC / "values.csv")):
        if row["row"] != "row":
            found[row["row"]][row["where"].split()[0].rstrip(",")].append(float(row["value"]))
    return found


def placement():
    found = values()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.2))
    labels = (("msb", "0.45 V"), ("mid", "55 mV"), ("lsb", "2.3 mV"))
    for offset, corner in zip((-0.2, 0, 0.2), CORNERS):
        for index, (label, name) in enumerate(labels):
            spread = [value for sign in ("pos", "neg") for value in found[f"placement_{label}_{sign}_mismatch"][corner]]
            nominal = [value for sign in ("pos", "neg") for value in found[f"placement_{label}_{sign}"][corner]]
            if spread:
                left.plot([index + offset] * 2, [min(spread), max(spread)], color=f"C{CORNERS.index(corner)}")
            if nominal:
                left.plot([index + offset] * len(nominal), nominal, "o", markersize=3.5, color=f"C{CORNERS.index(corner)}",
                          label=corner if index == 0 else None)
    left.axhspan(0.1, 1.5, color="0.9", zorder=0)
    left.set_xticks(range(3), [name for _, name in labels])
    left.set_xlabel("decision's common mode")
    left.set_ylabel("residue resolving by DL (mV)")
    left.legend(fontsize=8)
    rows = (("deadline_msb", "MSB, +1 LSB"), ("deadline_full_scale", "full scale +"), ("deadline_full_scale_neg", "full scale -"))
    for index, (row, name) in enumerate(rows):
        right.bar(np.arange(3) + (index - 1) * 0.25, [max(found[row][corner] or [np.nan]) for corner in CORNERS], 0.25,
                  label=name)
    right.axhline(2.0, color="k", linewidth=0.8)
    right.set_xticks(range(3), CORNERS)
    right.set_ylabel("DL after CLKC (ns)")
    right.legend(fontsize=8)
    figure.suptitle("deadline placement (placement bench, extracted comparator, deadline and detector)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "placement.png", dpi=90)


spectrum_model()
tone_record()
placement()
