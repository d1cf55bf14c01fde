"""Settling of the CDAC's top plates after a switch line's edge, and the fixture that steps them."""

import os
from pathlib import Path

import numpy as np

from . import liberty, ngspice
from .checks import record
from .codes import LSB
from .wrdata import read_table

PERIOD = 100e-9 / 12
TOLERANCE = LSB / 4
DUTY = 0.55                          # latest CLKC fall of the stated 45 to 55%
DUTIES = (0.45, 0.50, 0.55)
EDGE = 60e-12
RAMP = 5e-9
TRACK = (10e-9, 30e-9)
FIRST = 35e-9                        # CLKC of the MSB decision
SPACING = 2 * PERIOD                 # one decision, then the wait for its final value
GUARD = 0.1e-9                       # the final value ends this long before the next CLKC edge
FINAL = 1e-9                         # the final value is the mean over this
FLAT = 0.1                           # share of the tolerance the top plate may still move over FINAL
BITS = tuple(range(6, -1, -1))
STEP = "20p"

# code 255's centre: the p side stays above the n side after every step
INPUT = 127.5 * LSB


def schedule(switch_delay, duty=DUTY, bits=BITS):
    """[(bit, CLKC rise, switch line edge)] in s, one decision a SPACING, the MSB's first."""
    return [(bit, FIRST + index * SPACING, FIRST + index * SPACING + duty * PERIOD + switch_delay)
            for index, bit in enumerate(bits)]


def stop_time(steps):
    return steps[-1][1] + SPACING


def _pwl(points):
    pairs = [f"{time!r} {level}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def fixture(switch_delay, duty=DUTY, bits=BITS, vdiff=INPUT):
    """(deck lines after the kit's header and the cells, schedule): both halves loaded as in
    the converter, supplies, reference and inputs ramped, VREF and the inputs through 50 ohm.

    Each decision is one cycle of CLKC and then a long wait, so every step settles alone. The
    p side stays the higher one and takes every step, largest first, its switch line moving
    at CLKC's fall plus switch_delay with the bridges' 60 ps edges."""
    steps = schedule(switch_delay, duty, bits)
    half = EDGE / 2
    clock = [(0.0, 0)]
    for _, rise, _ in steps:
        fall = rise + duty * PERIOD
        clock += [(rise - half, 0), (rise + half, "{vdd}"), (fall - half, "{vdd}"), (fall + half, 0)]
    lines = [
        f"vdda vdda 0 pwl(0 0 {RAMP!r} {{vdd}})",
        f"vref_src vref_src 0 pwl(0 0 {RAMP!r} {{vref}})",
        "rref vref_src vref 50",
        f"vinp_src vinp_src 0 pwl(0 0 {RAMP!r} {{vref/2+{vdiff / 2!r}}})",
        f"vinn_src vinn_src 0 pwl(0 0 {RAMP!r} {{vref/2-{vdiff / 2!r}}})",
        "rinp vinp_src vinp 50",
        "rinn vinn_src vinn 50",
        f"vhigh high 0 pwl(0 0 {RAMP!r} {{vdd}})",
        f"vtrk trk 0 pwl(0 0 {TRACK[0] - half!r} 0 {TRACK[0] + half!r} {{vdd}} {TRACK[1] - half!r} {{vdd}} "
        f"{TRACK[1] + half!r} 0)",
        f"vclkc clkc 0 pwl({_pwl(clock)})",
    ]
    for bit, _, edge in steps:
        lines.append(f"vswp{bit} swp{bit} 0 pwl(0 0 {RAMP!r} {{vdd}} {edge - half!r} {{vdd}} {edge + half!r} 0)")
    lines_p = " ".join(f"swp{bit}" if bit in bits else "high" for bit in range(6, -1, -1))
    lines += [
        "xsp vinp topp trk vdda 0 sampler",
        "xsn vinn topn trk vdda 0 sampler",
        f"xdp topp {lines_p} vref vdda 0 cdac",
        "xdn topn high high high high high high high vref vdda 0 cdac",
        "xcmp topp topn clkc outp outn prep pren vdda 0 comparator",
    ]
    return "\n".join(lines) + "\n", steps


def crossing(times, values, level, start, rising):
    """First crossing of level after start in the given direction, s."""
    times, values = record(times, "times"), record(values, "values")
    if times.size != values.size:
        raise ValueError(f"{times.size} times for {values.size} values")
    first = int(np.searchsorted(times, start))
    beyond = values > level if rising else values < level
    index = first + int(np.argmax(beyond[first:])) if first < times.size else first
    if index >= times.size or not beyond[index] or index == first or index == 0:
        raise ValueError(f"no {'rise' if rising else 'fall'} through {level:g} V after {start:g} s")
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settle(times, values, edge, end, tolerance=TOLERANCE, quiet=False):
    """(moment, final value): the time after which values stay within tolerance of their final
    value, the mean over FINAL before end.

    Raises when the record does not hold edge to end, when the values are still moving by
    more than FLAT of the tolerance over FINAL (the wait was too short), or when they never
    leave the band after the edge (no step), unless quiet allows that; the moment is then
    the edge itself."""
    times, values = record(times, "times"), record(values, "values")
    if times.size != values.size:
        raise ValueError(f"{times.size} times for {values.size} values")
    if not np.all(np.diff(times) > 0):
        raise ValueError("times must increase")
    if not times[0] < edge < end - FINAL or end > times[-1]:
        raise ValueError(f"the record ({times[0]:g} to {times[-1]:g} s) does not hold {edge:g} to {end:g} s")
    tail = (times >= end - FINAL) & (times <= end)
    if np.count_nonzero(tail) < 2:
        raise ValueError("fewer than two points in the final span")
    final = float(np.mean(values[tail]))
    if np.ptp(values[tail]) > FLAT * tolerance:
        raise ValueError(f"still moving by {np.ptp(values[tail]) * 1e3:.3f} mV at the end of the wait")
    window = (times >= edge) & (times <= end)
    outside = window & (np.abs(values - final) > tolerance)
    if not np.any(outside):
        if quiet:
            return float(edge), final
        raise ValueError(f"no step after {edge:g} s: the values stay within {tolerance * 1e3:.3f} mV of {final:g} V")
    last = int(np.nonzero(outside)[0][-1])
    # into the band between the last point outside and the next one
    level = final + np.sign(values[last] - final) * tolerance
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), final


def steps_settled(table, steps, vdd):
    """One dict a step from a table with time, v(clkc), v(topp), v(topn), v(vref) and the
    stepped v(swpN): the edge, the settling of the switching top plate (top), of the
    difference (diff) and of the other top plate (other), all from the switch line's edge
    in s, and the CLKC rise of its cycle."""
    times = table["time"]
    difference = table["v(topp)"] - table["v(topn)"]
    found = []
    for bit, rise, _ in steps:
        start = rise - PERIOD / 4
        clock_rise = crossing(times, table["v(clkc)"], vdd / 2, start, True)
        clock_fall = crossing(times, table["v(clkc)"], vdd / 2, clock_rise, False)
        edge = crossing(times, table[f"v(swp{bit})"], vdd / 2, clock_fall, False)
        end = rise + SPACING - GUARD
        top, final = settle(times, table["v(topp)"], edge, end)
        diff, _ = settle(times, difference, edge, end)
        # the other side moves with VREF only, a common-mode error that may stay in the band
        other, _ = settle(times, table["v(topn)"], edge, end, quiet=True)
        before = np.interp(edge - EDGE, times, table["v(topp)"])
        window = (times >= edge) & (times <= end)
        found.append({
            "bit": bit,
            "clock_rise": clock_rise,
            "edge": edge,
            "top": top - edge,
            "diff": diff - edge,
            "other": other - edge,
            "step": float(before - final),
            "sag": float(np.interp(edge - EDGE, times, table["v(vref)"]) - np.min(table["v(vref)"][window])),
        })
    return found


def margins(clock_rise, moment, duties=DUTIES):
    """{duty: next CLKC rise less the moment the top plate is settled}, s, from a run at DUTY.
    The switch line follows CLKC's fall, so another duty moves the edge and the settled moment
    together."""
    return {duty: clock_rise + PERIOD - moment + (DUTY - duty) * PERIOD for duty in duties}


def run(folder, header, netlist, vdd, process):
    """Steps of one run in folder, as steps_settled gives them, and the switch delay in s."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    delay = liberty.switch_delay(process) * 1e-9
    body, steps = fixture(delay)
    saved = ["v(clkc)", "v(topp)", "v(topn)", "v(vref)", *(f"v(swp{bit})" for bit, _, _ in steps)]
    lines = [
        "* dac settling run",
        f".include {header}",
        f".include {netlist}",
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(saved)}",
        f"tran {STEP} {stop_time(steps)!r}",
        f"wrdata waves.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    ngspice.run(folder)
    return steps_settled(read_table(folder / "waves.txt", saved), steps, vdd), delay


def from_environment(folder):
    """run() on the signoff bench's own header, netlist, supply and process."""
    return run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
               os.environ["SIGNOFF_PROCESS"])


def worst(found):
    """The step that settles last, by the later of its top plate and its difference."""
    if not found:
        raise ValueError("no steps")
    return max(found, key=lambda step: max(step["top"], step["diff"]))


def rising_edges(times, values, level):
    """Every rise through level, s."""
    times, values = record(times, "times"), record(values, "values")
    if times.size != values.size:
        raise ValueError(f"{times.size} times for {values.size} values")
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return times[index] + (level - values[index]) / (values[index + 1] - values[index]) * (times[index + 1] - times[index])


def decisions_completed(table, vdd, first_cycle, settling, decisions=8):
    """Decisions of one frame whose DAC lines are all within 10% of a rail at the next CLKC rise
    less the DAC's settling time, each found by its CLKC rise; after each decision but the last,
    exactly one line of its bit's pair must have dropped. The table holds time, v(clkc) and
    v(swp6) .. v(swn0)."""
    times = table["time"]
    cycles = {}
    for rise in rising_edges(times, table["v(clkc)"], vdd / 2):
        position = (rise - first_cycle) / PERIOD
        index = int(round(position))
        if not 0 <= index < decisions or abs(position - index) > 0.25:
            continue
        if index in cycles:
            raise ValueError(f"two CLKC rises in decision cycle {index}")
        cycles[index] = float(rise)
    count = 0
    for index, rise in cycles.items():
        deadline = cycles.get(index + 1, rise + PERIOD) - settling
        levels = {f"sw{side}{bit}": float(np.interp(deadline, times, table[f"v(sw{side}{bit})"]))
                  for bit in BITS for side in "pn"}
        complete = all(level < 0.1 * vdd or level > 0.9 * vdd for level in levels.values())
        if index < decisions - 1:
            bit = 6 - index
            dropped = sorted([levels[f"swp{bit}"] < 0.1 * vdd, levels[f"swn{bit}"] < 0.1 * vdd])
            complete = complete and dropped == [False, True]
        count += complete
    return count
