"""Tone bench: the whole converter on 64 frames of the 4.84375 MHz full-scale tone, against the model."""

import concurrent.futures
import csv
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from measure import ngspice
from measure.codes import forced_decisions
from measure.frames import read_log
from measure.spectra import sfdr_db, sndr_db
from measure.tone import sine_delay
from measure.wrdata import read_table
from model import fit, run

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 100e-9 / 12
FRAME = 12 * PERIOD
RAMP = 20e-9
RELEASE = 8 * PERIOD - 2e-9
FIRST = 8 * PERIOD                   # the counter leaves its reset value on this rising edge
TRACK_END = 2.5 * PERIOD             # trk falls on the falling edge of cycle 2
OUTPUT = 11 * PERIOD                 # valid rises at the start of cycle 11
STEP = "50p"

# row-4 tone: 31 cycles in 64 frames, 0.45 V +- 0.45 V a side
FREQUENCY = 4.84375e6
CYCLES = 31
COMMON_MODE = 0.45
AMPLITUDE = 0.45
SEGMENTS = 4
FRAMES_PER_SEGMENT = 16

# The first frame after reset tracks for two cycles instead of three and starts on empty
# capacitors, so every segment converts one frame more than it records and drops that one.
# In the last two segments the sine starts after that frame's sampling, which then sees
# exactly zero and forces its MSB.
WARM_UP = 1
STOP = FIRST + (WARM_UP + FRAMES_PER_SEGMENT - 1) * FRAME + OUTPUT + 3e-9

SAVED = ["v(trk)", "v(vinp_src)", "v(vinn_src)"]

directory = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])


def deck(segment):
    folder = ngspice.converter_folder(directory / f"segment_{segment}", ROOT)
    # the segment's frame j must see the phase of the record's frame 16 * segment + j
    first = segment * FRAMES_PER_SEGMENT
    delay = sine_delay(FREQUENCY, first * FRAME)
    lines = [
        f"* barmeta tone, frames {first} to {first + FRAMES_PER_SEGMENT - 1} of the record",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param period={PERIOD!r} release={RELEASE!r}",
        "",
        "* supplies and reference, ramped from zero with every capacitor empty",
        f"vdda vdda 0 pwl(0 0 {RAMP!r} {{vdd}})",
        f"vref_src vref_src 0 pwl(0 0 {RAMP!r} {{vref}})",
        "rref vref_src vref 50",
        "",
        "* the tone on a common mode that ramps with the supplies, each sine starting at zero",
        f"vcm_src cm_src 0 pwl(0 0 {RAMP!r} {COMMON_MODE!r})",
        f"vinp_src vinp_src cm_src sin(0 {AMPLITUDE!r} {FREQUENCY!r} {delay!r} 0 0)",
        f"vinn_src vinn_src cm_src sin(0 {-AMPLITUDE!r} {FREQUENCY!r} {delay!r} 0 0)",
        "rinp vinp_src vinp 50",
        "rinn vinn_src vinn 50",
        "",
        ".include converter.inc",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(SAVED)}",
        f"tran {STEP} {STOP!r}",
        f"wrdata waves.txt {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def simulate(segment):
    folder = deck(segment)
    start = time.monotonic()
    ngspice.run(folder)
    return folder, time.monotonic() - start


def falling_edges(times, values, level):
    above = values > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    return times[index] + (level - values[index]) / (values[index + 1] - values[index]) * (times[index + 1] - times[index])


def ideal_input(time_s):
    return 2 * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time_s)


def read_segment(segment, folder):
    """One row for each recorded frame of a segment, with the sampling instant on the record's time."""
    frames, edges = read_log(folder / "frames.log")
    if len(frames) != WARM_UP + FRAMES_PER_SEGMENT:
        raise RuntimeError(f"{folder}: {len(frames)} output cycles, {WARM_UP + FRAMES_PER_SEGMENT} expected")
    table = read_table(folder / "waves.txt", SAVED)
    times = table["time"]
    samplings = falling_edges(times, table["v(trk)"], vdd / 2)
    source = table["v(vinp_src)"] - table["v(vinn_src)"]
    shift = segment * FRAMES_PER_SEGMENT * FRAME
    delay = sine_delay(FREQUENCY, shift)

    rows = []
    for index, frame in enumerate(frames[WARM_UP:], start=WARM_UP):
        start = FIRST + index * FRAME
        if abs(frame.time_ps * 1e-12 - (start + OUTPUT)) > PERIOD / 2:
            raise RuntimeError(f"{folder}: output cycle at {frame.time_ps} ps does not belong to frame {index}")
        near = samplings[np.abs(samplings - (start + TRACK_END)) < PERIOD / 2]
        if near.size != 1:
            raise RuntimeError(f"{folder}: {near.size} falling edges of trk in frame {index}")
        decisions = [edge for edge in edges if start <= edge.time_ps * 1e-12 < start + FRAME]
        if len(decisions) != 8:
            raise RuntimeError(f"{folder}: {len(decisions)} DONE edges in frame {index}, 8 expected")
        if any(edge.rdy not in ("0", "1") or edge.decision not in ("0", "1") for edge in decisions):
            raise RuntimeError(f"{folder}: an unknown rdy or decision at a DONE edge of frame {index}")

        # the sine's own value against the one the deck's source gave
        sampled = float(near[0])
        vdiff = float(ideal_input(sampled - delay))
        if abs(vdiff - np.interp(sampled, times, source)) > 1e-3:
            raise RuntimeError(f"{folder}: the source differs from the intended sine at {sampled:g} s")
        rows.append({
            "frame": segment * FRAMES_PER_SEGMENT + index - WARM_UP,
            "time_s": sampled + shift,
            "vdiff_v": vdiff,
            "code": frame.code,
            "forced": frame.forced,
            "flag": frame.flag,
        })
    return rows


def main():
    wall = time.monotonic()
    # the model's block runs at this corner go alongside the transistors'
    with concurrent.futures.ThreadPoolExecutor(SEGMENTS + 1) as pool:
        parameters = pool.submit(fit.parameters, directory / "model")
        runs = list(pool.map(simulate, range(SEGMENTS)))
        values = parameters.result()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for segment, (folder, seconds) in enumerate(runs):
        print(f"segment {segment}: {seconds:.0f} s in {folder.name}")
    print(f"bench time: {time.monotonic() - wall:.0f} s wall, {children.ru_utime + children.ru_stime:.0f} s CPU")

    record = [row for segment, (folder, _) in enumerate(runs) for row in read_segment(segment, folder)]
    with open(directory / "tone_record.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["frame", "time_s", "vdiff_v", "code", "forced", "flag"])
        for row in record:
            writer.writerow([row["frame"], f"{row['time_s']:.6e}", f"{row['vdiff_v']:.6f}", row["code"], row["forced"], row["flag"]])
    for row in record:
        print(f"frame {row['frame']:2d}: {row['time_s'] * 1e9:9.3f} ns, {row['vdiff_v']:+.4f} V, code {row['code']:3d}, "
              f"forced {row['forced']:08b}")

    codes = [row["code"] for row in record]
    print(f"transistor_sndr_db = {sndr_db(codes, CYCLES):.2f}")
    print(f"transistor_sfdr_db = {sfdr_db(codes, CYCLES):.2f}")
    print(f"forced_decisions = {forced_decisions([row['forced'] for row in record])}")

    samples = [{"time_s": row["time_s"], "vdiff_v": row["vdiff_v"], "frequency_hz": FREQUENCY, "amplitude_v": AMPLITUDE}
               for row in record]
    model_codes, model_forced, spread = run.tone_codes(samples, directory / "model", values)
    differences = [int(ours) - int(theirs) for ours, theirs in zip(model_codes, codes)]
    with open(directory / "model_record.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["frame", "transistor_code", "model_code", "model_forced"])
        for row, code, forced in zip(record, model_codes, model_forced):
            writer.writerow([row["frame"], row["code"], code, forced])
    print(f"model holds within {spread * 1e12:.1f} ps of the transistors'")
    print(f"model_sndr_db = {sndr_db(model_codes, CYCLES):.2f}")
    print(f"model_forced_decisions = {forced_decisions(model_forced)}")
    print(f"frames_differing = {sum(difference != 0 for difference in differences)}")
    print(f"model_diff_lsb = {max(abs(difference) for difference in differences)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        sys.exit(str(failure))
