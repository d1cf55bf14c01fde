"""Metastability bench: the whole converter at the comparator's MSB trip point.

The differential input is bisected on the sign of outp - outn read just before CLKC falls in
the MSB cycle, from a bracket about the point that the latch's early difference in two runs
gives, or from +-1 LSB when that bracket does not hold the trip point. Each search run stops
after the MSB cycle. Then one whole frame is converted at
the trip and one at +1 LSB. Figures: bracket_uv, flag_at_trip, bits_in_frame, code_error_lsb
and flag_at_1lsb, with forced[6:0] of the trip frame and the trip point (trip_uv) printed beside them.
"""

import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, settle
from measure.codes import LSB
from measure.frames import read_log
from measure.trip import zero_crossing
from measure.wrdata import read_table

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 100e-9 / 12
RAMP = 10e-9                         # supplies and inputs ramp from zero: with them up the operating point does not converge
RELEASE = 4 * PERIOD - 2e-9
FIRST = 4 * PERIOD                   # the counter leaves its reset value on this rising edge
MSB_CYCLE = FIRST + 3 * PERIOD
SIGN_AT = MSB_CYCLE + PERIOD / 2 - 0.2e-9
FRAME_END = FIRST + 11 * PERIOD + 3e-9
SEARCH_STEPS = 5                     # each step splits the bracket in four
START_BRACKET = LSB                  # from -1 LSB to +1 LSB
BRACKET = 2 * START_BRACKET / 4 ** SEARCH_STEPS
TRIP_PAIR = 0.5e-3                   # the latch difference stays linear within 1 mV of the trip point
LINEAR_LEVEL = 0.1
NEAR = 16 * BRACKET                  # four halvings to BRACKET
LATCH = ["v(xcore.xcmp.la)", "v(xcore.xcmp.lb)"]
LINES = [f"sw{side}{bit}" for bit in range(6, -1, -1) for side in "pn"]

directory = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
vref = float(os.environ["SIGNOFF_VREF"])
common_mode = vref / 2


def deck(name, vdiff, stop, saved):
    try:
        folder = ngspice.converter_folder(directory / name, ROOT)
    except ValueError as error:
        sys.exit(str(error))
    lines = [
        f"* metastability run {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param period={PERIOD!r} release={RELEASE!r}",
        f"vdda vdda 0 pwl(0 0 {RAMP!r} {{vdd}})",
        f"vref_src vref_src 0 pwl(0 0 {RAMP!r} {{vref}})",
        "rref vref_src vref 50",
        f"vinp_src vinp_src 0 pwl(0 0 {RAMP!r} {common_mode + vdiff / 2!r})",
        f"vinn_src vinn_src 0 pwl(0 0 {RAMP!r} {common_mode - vdiff / 2!r})",
        "rinp vinp_src vinp 50",
        "rinn vinn_src vinn 50",
        ".include converter.inc",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran 20p {stop!r}",
        f"wrdata waves.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def simulate(name, vdiff, stop, saved):
    folder = deck(name, vdiff, stop, saved)
    try:
        ngspice.run(folder)
    except ngspice.SimulationError as error:
        sys.exit(str(error))
    return folder


def latch_sign(vdiff, name, latch=False):
    saved = ["v(xcore.outp)", "v(xcore.outn)", *(LATCH if latch else [])]
    folder = simulate(name, vdiff, SIGN_AT + 0.1e-9, saved)
    table = read_table(folder / "waves.txt", saved)
    times = table["time"]
    difference = np.interp(SIGN_AT, times, table["v(xcore.outp)"] - table["v(xcore.outn)"])
    if abs(difference) < 0.5 * vdd:
        sys.exit(f"the latch had not decided {SIGN_AT * 1e9:.2f} ns into the run at {vdiff * 1e6:.2f} uV ({folder})")
    if not latch:
        return difference > 0
    # the MSB cycle alone, from half a period before CLKC rises
    window = times >= MSB_CYCLE - PERIOD / 2
    return vdiff, times[window], (table[LATCH[0]] - table[LATCH[1]])[window]


def interpolated(pool):
    """The trip point within BRACKET, bisected from NEAR wide about the point interpolated from
    the latch difference of two runs 1 mV apart; None when that bracket does not hold it.

    In the whole converter the interpolated point lay 60 uV from the bisected one at tt (the
    comparator alone gave 5 uV), so it only narrows the bisection's start."""
    runs = list(pool.map(lambda side: latch_sign(side * TRIP_PAIR, f"pair_{'high' if side > 0 else 'low'}", True), (-1, 1)))
    estimate = zero_crossing(runs[0], runs[1], LINEAR_LEVEL)
    if estimate is None:
        return None
    low, high = estimate - NEAR / 2, estimate + NEAR / 2
    if list(pool.map(latch_sign, (low, high), ("near_low", "near_high"))) != [False, True]:
        return None
    step = 0
    while high - low > BRACKET * 1.001:
        middle = (low + high) / 2
        if latch_sign(middle, f"near_{step}"):
            high = middle
        else:
            low = middle
        step += 1
    print(f"trip between {low * 1e6:+.2f} and {high * 1e6:+.2f} uV, from {estimate * 1e6:+.2f} uV interpolated")
    return low, high


def search():
    low, high = -START_BRACKET, START_BRACKET
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        found = interpolated(pool)
        if found is not None:
            return found
        print("trip point not confirmed by interpolation, bisecting")
        if latch_sign(low, "search_low") or not latch_sign(high, "search_high"):
            sys.exit("the MSB trip point is not within 1 LSB of zero")
        for step in range(SEARCH_STEPS):
            points = [low + (high - low) * share for share in (0.25, 0.5, 0.75)]
            signs = list(pool.map(latch_sign, points, [f"search_{step}_{index}" for index in range(3)]))
            edges = [low, *points, high]
            first = [False, *signs, True].index(True)
            low, high = edges[first - 1], edges[first]
            print(f"step {step}: trip between {low * 1e6:+.2f} and {high * 1e6:+.2f} uV")
    return low, high


def frame(name, vdiff):
    saved = ["v(clkc)", "v(xcore.outp)", "v(xcore.outn)", "v(dl)", "v(rdy)", "v(valid)", "v(xcore.topp)", "v(xcore.topn)",
             *(f"v({line})" for line in LINES)]
    folder = simulate(name, vdiff, FRAME_END, saved)
    frames, edges = read_log(folder / "frames.log")
    return frames, edges, read_table(folder / "waves.txt", saved)


def crossings(times, values, level):
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return times[index] + (level - values[index]) / (values[index + 1] - values[index]) * (times[index + 1] - times[index])


def completed(table, frames, settling):
    """Decisions whose DAC lines are railed by the next CLKC less the DAC's settling time, none
    unknown; 0 without valid."""
    times = table["time"]
    valid_rises = crossings(times, table["v(valid)"], vdd / 2)
    output_cycle = FIRST + 11 * PERIOD
    if not any(abs(rise - output_cycle) < PERIOD / 2 for rise in valid_rises) or len(frames) != 1:
        return 0
    try:
        return settle.decisions_completed(table, vdd, MSB_CYCLE, settling)
    except ValueError as error:
        sys.exit(f"trip frame: {error}")


# the DAC's own settling at this corner, from the dac_settle fixture
try:
    slowest = settle.worst(settle.from_environment(directory / "dac_settle")[0])
except ngspice.SimulationError as error:
    sys.exit(str(error))
except (KeyError, OSError, ValueError) as error:
    sys.exit(f"dac settling: {error}")
dac_settling = max(slowest["top"], slowest["diff"])
print(f"dac_settle_ns = {dac_settling * 1e9:.4f}")

low, high = search()
trip = (low + high) / 2
trip_frames, _, trip_waves = frame("trip", trip)
quiet_frames, _, _ = frame("one_lsb", trip + LSB)
if len(trip_frames) != 1 or len(quiet_frames) != 1:
    sys.exit("a frame gave no output cycle")
trip_frame, quiet_frame = trip_frames[0], quiet_frames[0]

print(f"trip point {trip * 1e6:+.2f} uV; trip frame code {trip_frame.code}, forced {trip_frame.forced:08b}")
print(f"+1 LSB frame code {quiet_frame.code}, forced {quiet_frame.forced:08b}")
print(f"bracket_uv = {(high - low) * 1e6:.4f}")
# the trip point itself, an analog figure that shows each mismatch sample's own offset
print(f"trip_uv = {trip * 1e6:.2f}")
print(f"flag_at_trip = {trip_frame.forced >> 7 & 1}")
print(f"bits_in_frame = {completed(trip_waves, trip_frames, dac_settling)}")
print(f"code_error_lsb = {min(abs(trip_frame.code - 127), abs(trip_frame.code - 128))}")
# The +1 LSB input sits on the 128/129 transition, so its LSB decision is forced and the flag
# pin is high in that frame (tt: code 129, forced 00000001). The row reads the MSB decision's
# own forced bit; the flag pin low away from any threshold is the convert bench's.
print(f"flag_at_1lsb = {quiet_frame.forced >> 7 & 1}")
print(f"trip_forced_low_bits = {trip_frame.forced & 0x7f}")
