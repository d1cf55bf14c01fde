"""Capture bench: the detector's regeneration after DL, the band of latch decision times that
leaves rdy or bit in transition at the register, and the mean time between such events.

The comparator, deadline and detector run first at the MSB's common mode, whose DL comes
latest and so leaves the capture the least time before DONE: the trip point, the latch's tau
from two residues, and the latch outputs and DL of a 2 mV decision, with CLKC at the shortest
duty cycle that the clock may have. DONE is CLKC's fall plus the logic's delay from the kit's
Liberty nearest the corner. The detector then runs alone on the recorded waveforms with the
latch's edge moved in time: its boundary (the latest edge still captured as ready) is found by
bisection, and the settling of rdy and bit is timed at 10 ps, 1 ps and 100 fs on both sides of
it, for a decision of either sign.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import capture, liberty, ngspice
from measure.wrdata import read_table

directory = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
process = os.environ["SIGNOFF_PROCESS"]
half = vdd / 2

REGISTER = ("sg13g2_dfrbp_1", "D")
RATE = 10e6
PERIOD = 100e-9 / 12
DUTY = 0.45                          # the shortest high phase the clock may have, the earliest DONE
DUTIES = (0.50, 0.55)                # printed from the same runs, each 83 ps a percent later
CLOCK = 0.5e-9
STEP = "5p"
COMMON_MODE = 0.45                   # the MSB, whose DL comes latest
TRIP_BRACKET = 20e-3
TRIP_TOLERANCE = 20e-6
RESIDUES = (2e-3, 0.25e-3)
SHIFT_BRACKET = (-0.3e-9, 1.0e-9)
BOUNDARY_TOLERANCE = 1e-14
DISTANCES = np.array([1e-11, 1e-12, 1e-13])
SETTLE = 0.2e-9                      # record after DONE: past the register's window, so a run still
                                     # moving at its end was moving in the window
RESET = 1.2e-9                       # record after CLKC's fall, by which the latch and DL have reset

HIGH = f"{DUTY * PERIOD - 100e-12!r}"

WHOLE = """\
vdd vdd 0 {{vdd}}
vtop_p top_p 0 {positive!r}
vtop_n top_n 0 {negative!r}
rinp top_p inp 50
rinn top_n inn 50
vclk clock 0 pulse(0 {{vdd}} {clock!r} 100p 100p {high} {period!r})
rclk clock clkc 50
xcomparator inp inn clkc outp outn prep pren vdd 0 comparator
xdeadline prep pren clkc dl vdd 0 deadline
xdetector outp outn dl clkc rdy bit vdd 0 detector
* next stage: a standard-cell input and its wire on each logic output (estimate)
cw_rdy rdy 0 3f
cw_bit bit 0 3f
"""

# the recorded latch outputs and DL, each through the output resistance of its driver
DRIVEN = """\
vdd vdd 0 {{vdd}}
vclk clock 0 pulse(0 {{vdd}} {clock!r} 100p 100p {high} {period!r})
rclk clock clkc 50
vdl dl_s 0 pwl({dl})
rdl dl_s dl 1k
vp outp_s 0 pwl({outp})
rp outp_s outp 500
vn outn_s 0 pwl({outn})
rn outn_s outn 500
xdetector outp outn dl clkc rdy bit vdd 0 detector
cw_rdy rdy 0 3f
cw_bit bit 0 3f
"""

SIGN = """\
stop when v(outp) > {high!r}
stop when v(outn) > {high!r}
tran 10p 3.5n
let diff = v(outp) - v(outn)
let sign = diff[length(diff) - 1]
echo "sign = $&sign"
"""

RECORD = """\
tran {step} {end!r}
wrdata waves.txt v(outp) v(outn) v(dl) v(clkc) v(rdy)
"""


def deck(name, fixture, control, saved):
    folder = directory / name
    folder.mkdir(exist_ok=True)
    lines = [
        f"* capture run {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        fixture,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(saved)}",
        control,
        ".endc",
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    try:
        return folder, ngspice.run(folder)
    except ngspice.SimulationError as error:
        sys.exit(str(error))


def table(folder, names):
    try:
        return read_table(folder / "waves.txt", names)
    except (OSError, ValueError) as error:
        sys.exit(f"{folder.name}: {error}")


def crossing(waves, name, level, start=0.0, rising=True):
    """First crossing of level after start, rising or falling, s."""
    times, values = waves["time"], waves[name]
    beyond = ((values >= level) if rising else (values <= level)) & (times >= start)
    index = int(np.argmax(beyond))
    if not beyond[index] or index == 0:
        sys.exit(f"{name} never {'rises' if rising else 'falls'} through {level:.3f} V")
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def bisect(low, high, tolerance, above, prefix):
    """Narrow [low, high] to tolerance on a predicate that holds at high and not at low."""
    run = 0
    while high - low > tolerance:
        middle = (low + high) / 2
        if above(middle, f"{prefix}_{run}"):
            high = middle
        else:
            low = middle
        run += 1
    return (low + high) / 2


def slew(waves, name, start):
    """20% to 80% rise time of the first rising edge after start, s."""
    low = crossing(waves, name, 0.2 * vdd, start)
    return crossing(waves, name, 0.8 * vdd, low) - low


# the whole decision at the MSB's common mode

def whole(name, difference, control, saved):
    fixture = WHOLE.format(positive=COMMON_MODE + difference / 2, negative=COMMON_MODE - difference / 2,
                           clock=CLOCK, high=HIGH, period=PERIOD)
    return deck(name, fixture, control, saved)


def positive(difference, name):
    _, log = whole(name, difference, SIGN.format(high=0.8 * vdd), ["v(outp)", "v(outn)"])
    values = dict(ngspice.figures(log))
    if "sign" not in values:
        sys.exit(f"{name} gave no sign")
    return values["sign"] > 0


low, high = -TRIP_BRACKET, TRIP_BRACKET
if positive(low, "trip_low") or not positive(high, "trip_high"):
    sys.exit(f"the trip point at {COMMON_MODE * 1e3:g} mV is not within {TRIP_BRACKET * 1e3:g} mV")
trip = bisect(low, high, TRIP_TOLERANCE, positive, "trip")

recorded = []
names = ["v(outp)", "v(outn)", "v(dl)", "v(clkc)", "v(rdy)"]
record_end = CLOCK + DUTY * PERIOD + RESET
for index, residue in enumerate(RESIDUES):
    folder, _ = whole(f"latch_{index}", trip + residue, RECORD.format(step=STEP, end=record_end), names)
    recorded.append(table(folder, names))
edges = [crossing(waves, "v(outp)", half) for waves in recorded]
latch_tau = (edges[1] - edges[0]) / math.log(RESIDUES[0] / RESIDUES[1])
if latch_tau <= 0:
    sys.exit("the latch decided a smaller residue sooner")
reference = recorded[0]
t_rise = crossing(reference, "v(clkc)", half)
t_dl = crossing(reference, "v(dl)", half)
t_fall = crossing(reference, "v(clkc)", half, t_dl, rising=False)
if reference["v(rdy)"][-1] < half:
    sys.exit(f"a residue of {RESIDUES[0] * 1e3:g} mV is not ready after CLKC's fall")

# DONE and the register's window, from the kit's Liberty nearest the corner
try:
    done_delay, done_slew = liberty.done_delay(process)
    setup, hold = capture.register_window(liberty.path(process), *REGISTER, slew(reference, "v(rdy)", t_dl) * 1e9, done_slew)
except (OSError, ValueError) as error:
    sys.exit(f"register window: {error}")
t_done = t_fall + done_delay * 1e-9
window_start = t_done - setup * 1e-9
print(f"latch_tau_ps = {latch_tau * 1e12:.2f}")
print(f"dl_ns = {(t_dl - t_rise) * 1e9:.4f}")
print(f"clkc_fall_ns = {(t_fall - t_rise) * 1e9:.4f}")
print(f"done_after_dl_ps = {(t_done - t_dl) * 1e12:.2f}")
print(f"setup_ps = {setup * 1e3:.1f}")
print(f"hold_ps = {hold * 1e3:.1f}")
print(f"available_ps = {(window_start - t_dl) * 1e12:.1f}")

# the detector alone on the recorded waveforms
# In a mismatch sample the detector alone draws its own mismatch, not that of the detector in
# the whole decision above, so a sample's capture and latch figures are two draws.

END = t_done + SETTLE
times = reference["time"]
# The detector runs start LEAD before DL, with clkc just risen, to skip the quiet part of the
# record; their times are put back on the recorded scale when read.
LEAD = 0.8e-9
EARLY = max(t_dl - LEAD, 0.0)


def simplified(values, tolerance):
    """Indices of the recorded points that keep a waveform within tolerance (V) when joined
    by straight lines, so that the sources carry few breakpoints."""
    chosen, start = [0], 0
    last = times.size - 1
    while start < last:
        end = start + 1
        while end < last:
            span = slice(start, end + 2)
            line = np.interp(times[span], [times[start], times[end + 1]], [values[start], values[end + 1]])
            if np.max(np.abs(line - values[span])) > tolerance:
                break
            end += 1
        chosen.append(end)
        start = end
    return np.array(chosen)


def source(values, shift=0.0):
    """PWL points of a recorded waveform, its decision moved later by shift and its reset after
    CLKC's fall left in place, held at its ends."""
    chosen = simplified(values, 1e-3)
    moved = times[chosen] + shift
    before = moved < t_fall
    after = times[chosen] >= t_fall
    points_t = np.concatenate([moved[before], times[chosen][after]]) - EARLY
    points_v = np.concatenate([values[chosen][before], values[chosen][after]])
    inside = (points_t > 0) & (points_t < END - EARLY)
    points = [(0.0, points_v[inside][0])]
    points += list(zip(points_t[inside], points_v[inside]))
    points.append((END - EARLY + 1e-9, points_v[-1]))
    pairs = [f"{float(t)!r} {float(v)!r}" for t, v in points]
    return "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))


def driven(name, side, shift):
    """The detector with the recorded decision moved `shift` later; side n swaps the outputs."""
    rising, staying = source(reference["v(outp)"], shift), source(reference["v(outn)"], shift)
    outp, outn = (rising, staying) if side == "p" else (staying, rising)
    fixture = DRIVEN.format(clock=max(t_rise - EARLY, 0.0), high=HIGH, period=PERIOD,
                            dl=source(reference["v(dl)"]), outp=outp, outn=outn)
    names = ["v(rdy)", "v(bit)"]
    folder, _ = deck(name, fixture, "\n".join([f"tran {STEP} {END - EARLY!r}", f"wrdata waves.txt {' '.join(names)}"]),
                     names)
    waves = table(folder, names)
    waves["time"] = waves["time"] + EARLY
    return waves


def ready(waves):
    return waves["v(rdy)"][-1] > half


def settling(waves):
    """Settling time of rdy and of bit after DL, the later of the two, s; inf when one is still
    between the thresholds at the end of the run."""
    try:
        return max(capture.settling_time(waves["time"], waves[name], vdd, t_dl) for name in ("v(rdy)", "v(bit)"))
    except capture.Unsettled:
        return math.inf
    except ValueError as error:
        sys.exit(f"settling: {error}")


results = {}
for side in ("p", "n"):
    early, late = SHIFT_BRACKET
    first = driven(f"{side}_bracket_early", side, early)
    if not ready(first) or (first["v(bit)"][-1] > half) != (side == "p"):
        sys.exit(f"side {side}: the recorded decision moved {-early * 1e12:.0f} ps earlier is not captured with its bit")
    if ready(driven(f"{side}_bracket_late", side, late)):
        sys.exit(f"side {side}: the recorded decision moved {late * 1e12:.0f} ps later is still captured")
    boundary = bisect(early, late, BOUNDARY_TOLERANCE, lambda shift, name: not ready(driven(name, side, shift)),
                      f"{side}_boundary")

    settled = []
    for sign, label in ((-1, "ready"), (1, "unready")):
        found = []
        for index, distance in enumerate(DISTANCES):
            waves = driven(f"{side}_{label}_{index}", side, boundary + sign * distance)
            if ready(waves) != (sign < 0):
                sys.exit(f"side {side}: a decision {distance * 1e15:g} fs {'before' if sign < 0 else 'after'} "
                         "the boundary settles on the wrong side")
            found.append(settling(waves))
        settled.append(np.array(found))
    results[side] = (boundary, settled)

# time constant, band and the residue on each boundary
# A run still in transition at its end has hung: the register then sees it in transition at
# least that far from the boundary, so its band is at least that distance wide, whatever the
# runs that did settle give.
starts = {duty: window_start + (duty - DUTY) * PERIOD for duty in (DUTY, *DUTIES)}
taus, worst_fit, hung, rates = [], 0.0, 0, {duty: [] for duty in starts}
for side, (boundary, settled) in results.items():
    edge = edges[0] + boundary
    resolving = RESIDUES[0] * math.exp(-boundary / latch_tau)
    print(f"boundary_{side}_after_dl_ps = {(edge - t_dl) * 1e12:.3f}")
    print(f"boundary_{side}_after_dl_tau = {(edge - t_dl) / latch_tau:.3f}")
    print(f"resolving_{side}_mv = {resolving * 1e3:.4f}")
    for label, found in zip(("ready", "unready"), settled):
        hanging = ~np.isfinite(found)
        if np.any(hanging):
            hung += int(np.count_nonzero(hanging))
            widest = math.log(float(np.max(DISTANCES[hanging])))
            for duty in starts:
                rates[duty].append((widest, resolving))
            print(f"hung_{side}_{label} = {int(np.count_nonzero(hanging))}")
            continue
        if np.all(found <= t_dl):
            # neither output left its rail after DL on this side: it has no band
            print(f"tau_{side}_{label}_ps = 0")
            continue
        tau, intercept, worst = capture.hang_fit(DISTANCES, found)
        if tau <= 0:
            sys.exit(f"side {side}: the {label} runs settle sooner nearer the boundary")
        taus.append(tau)
        worst_fit = max(worst_fit, worst / tau)
        for duty, start in starts.items():
            rates[duty].append((capture.log_band(tau, intercept, start), resolving))
        print(f"tau_{side}_{label}_ps = {tau * 1e12:.2f}")

print(f"hung_runs = {hung}")
if taus:
    print(f"tau_capture_ps = {max(taus) * 1e12:.2f}")
    print(f"fit_deviation = {worst_fit:.3f}")
if not rates[DUTY]:
    sys.exit("no side of the capture leaves an output in transition, so no band was measured")
years = {}
for duty, found in rates.items():
    try:
        years[duty] = capture.log10_mtbf_years([band for band, _ in found], [residue for _, residue in found],
                                               latch_tau, RATE, capture.residue_density())
    except ValueError as error:
        sys.exit(f"mtbf: {error}")
bands = [band for band, _ in rates[DUTY]]
largest = max(bands)
print(f"band_log10_s = {(largest + math.log(sum(math.exp(band - largest) for band in bands))) / math.log(10):.2f}")
for duty in DUTIES:
    print(f"mtbf_{round(duty * 100)}_log10_years = {years[duty]:.2f}")
print(f"mtbf_log10_years = {years[DUTY]:.2f}")
