"""Placement of DL against the comparator's decisions, with the deadline and detector loads.

At the first, fourth and last decision's common mode (0.45 V, 55 mV and 2.3 mV) the trip
point is interpolated from the latch's early difference in two runs and confirmed by two runs
on either side of it, then, on each side of it, the smallest residue whose decision is
captured as ready at DONE. DONE is CLKC's fall at the shortest duty cycle the clock may have,
plus the logic's delay from the kit's Liberty nearest the corner. Four runs of two cycles
give DL's delay, the levels captured at DONE and held through the register's hold, and rdy
and bit cleared by the next DL, at 1 LSB and at full scale of either sign.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import liberty
from measure.codes import LSB
from measure.search import first_passing
from measure.trip import zero_crossing
from measure.wrdata import read_table

directory = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
half = vdd / 2
done_delay = liberty.done_delay(os.environ["SIGNOFF_PROCESS"])[0] * 1e-9

COMMON_MODES = {"msb": 0.45, "mid": 55e-3, "lsb": 2.3e-3}
CASES = ("msb", "lsb", "full_pos", "full_neg")
CLOCK = 0.5e-9
PERIOD = 100e-9 / 12
DUTY = 0.45                          # the shortest high phase the clock may have, the earliest DONE
HOLD = 0.1e-9                        # rdy and bit held this long after DONE, past the flop's hold
SIGN_AT = 3.4e-9                     # ss_cold decides a 20 uV input by 3 ns
TRIP_STEP = 10e-12                    # 5 ps gave the same trip points within 16 uV
SEARCH_STEP = 4e-12                  # 2 ps and 3 ps gave the same residues to 2%, 5 ps moved them by 5%
TRIP_TOLERANCE = 16e-6               # 8 uV gave the same residues within 8 uV
TRIP_PAIR = 0.5e-3                   # the latch difference stays linear within 1 mV of the trip point
LINEAR_LEVEL = 0.1                   # la - lb read at 50, 100 and 200 mV gave trip points within 5 uV
PAIRS = 3
STEPS = 3
RESIDUE_RANGE = (50e-6, 3e-3)
RESIDUE_POINTS = 33                  # 60 to 1 in 32 steps of the log, 14% each
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)

# The model's block run needs the first and last decisions only, so it names them here and
# skips the 55 mV search and the full-scale cycles.
parts = os.environ.get("PLACEMENT_PARTS", "").split()
if parts:
    unknown = set(parts) - set(COMMON_MODES) - set(CASES)
    if unknown or "msb" not in parts:
        sys.exit(f"PLACEMENT_PARTS names {' '.join(sorted(unknown)) or 'no msb'}")
    COMMON_MODES = {label: value for label, value in COMMON_MODES.items() if label in parts}
    CASES = tuple(label for label in CASES if label in parts)

FIXTURE = """\
vdd vdd 0 {{vdd}}
vdd_deadline vdd_deadline 0 {{vdd}}
vdd_detector vdd_detector 0 {{vdd}}
vtop_p top_p 0 {positive!r}
vtop_n top_n 0 {negative!r}
rinp top_p inp 50
rinn top_n inn 50
vclk clock 0 pulse(0 {{vdd}} {clock!r} 100p 100p {high!r} {period!r})
rclk clock clkc 50
xcomparator inp inn clkc outp outn prep pren vdd 0 comparator
xdeadline prep pren clkc dl vdd_deadline 0 deadline
xdetector outp outn dl clkc rdy bit vdd_detector 0 detector
* next stage: a standard-cell input and its wire on each logic output (estimate)
cw_rdy rdy 0 3f
cw_bit bit 0 3f
"""

# Each search run stops once the latch has decided (SIGN) or rdy has settled high (CAPTURE),
# which halves its cost at tt; a latch still undecided at SIGN_AT gives its sign there. A
# capture that is held, once settled, cannot fall again before the clear, so a run that
# raised rdy needs not reach DONE, and one that did not runs until DONE.
SIGN = """\
stop when v(outp) > {high!r}
stop when v(outn) > {high!r}
tran {step} {stop!r}
let diff = v(outp) - v(outn)
let sign = diff[length(diff) - 1]
echo "sign = $&sign"
"""

# a sign run that also keeps the latch's own nodes for the interpolation
LATCH = SIGN + """\
set wr_singlescale
set wr_vecnames
wrdata latch.txt v(xcomparator.la) v(xcomparator.lb)
"""

CAPTURE = """\
stop when v(rdy) > {settled!r} when v(dl) > {half!r}
tran {step} {done!r}
let rdy_done = v(rdy)[length(v(rdy)) - 1]
let bit_done = v(bit)[length(v(bit)) - 1]
echo "rdy_done = $&rdy_done"
echo "bit_done = $&bit_done"
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(outp) v(outn) v(dl)
"""

# Two cycles of the same input: the first decision captured, held through DONE and the
# register's hold and cleared by the second DL, with each supply's charge over one period
# between CLKC's falls, which holds one of every event. 5 ps steps gave DL within 1 ps of
# 2 ps steps, and the same power within 0.1%.
CYCLE = """\
tran 5p {end!r}
meas tran tclk when v(clkc)={half!r} rise=1
meas tran tdl when v(dl)={half!r} rise=1
meas tran tfall when v(clkc)={half!r} fall=1
meas tran tfall2 when v(clkc)={half!r} fall=2
meas tran tclk2 when v(clkc)={half!r} rise=2
meas tran tdl2 when v(dl)={half!r} rise=2
let tdone = tfall + {done_delay!r}
let tkept = tdone + {hold!r}
meas tran rdy_done find v(rdy) at=tdone
meas tran bit_done find v(bit) at=tdone
meas tran rdy_low min v(rdy) from=tdone to=tkept
meas tran rdy_high max v(rdy) from=tdone to=tkept
meas tran bit_low min v(bit) from=tdone to=tkept
meas tran bit_high max v(bit) from=tdone to=tkept
let tcleared = tdl2 - 10p
meas tran rdy_cleared find v(rdy) at=tcleared
meas tran bit_cleared find v(bit) at=tcleared
meas tran dl_reset max v(dl) from=tfall+2n to=tclk2
meas tran i_deadline avg i(vdd_deadline) from=tfall to=tfall2
meas tran i_detector avg i(vdd_detector) from=tfall to=tfall2
let dl_ns = (tdl - tclk)*1e9
echo "dl_ns = $&dl_ns"
echo "rdy_done = $&rdy_done"
echo "bit_done = $&bit_done"
echo "rdy_low = $&rdy_low"
echo "rdy_high = $&rdy_high"
echo "bit_low = $&bit_low"
echo "bit_high = $&bit_high"
echo "rdy_cleared = $&rdy_cleared"
echo "bit_cleared = $&bit_cleared"
echo "dl_reset = $&dl_reset"
echo "i_deadline = $&i_deadline"
echo "i_detector = $&i_detector"
"""


def simulate(name, common_mode, difference, control):
    folder = directory / name
    folder.mkdir(exist_ok=True)
    deck = "\n".join([
        f"* placement run {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        FIXTURE.format(positive=common_mode + difference / 2, negative=common_mode - difference / 2, clock=CLOCK,
                       high=DUTY * PERIOD - 100e-12, period=PERIOD),
        ".control",
        "set num_threads=1",
        "save v(vdd) v(clkc) v(outp) v(outn) v(dl) v(rdy) v(bit) i(vdd_deadline) i(vdd_detector)"
        + (" v(xcomparator.la) v(xcomparator.lb)" if "latch.txt" in control else ""),
        control,
        ".endc",
        ".end",
    ])
    (folder / "run.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        sys.exit(f"ngspice failed in {folder}; see run.log")
    figures = {}
    for key, value in FIGURE.findall(log):
        try:
            figures[key] = float(value)
        except ValueError:
            pass
    return figures


def point(name, common_mode, difference, step, needed, template=None):
    template = template or (SIGN if needed == ["sign"] else CAPTURE)
    control = template.format(step=f"{step * 1e12:g}p", stop=SIGN_AT, half=half, high=0.8 * vdd,
                              settled=0.9 * vdd, done=CLOCK + DUTY * PERIOD + done_delay)
    figures = simulate(name, common_mode, difference, control)
    missing = [key for key in needed if key not in figures]
    if missing:
        sys.exit(f"run {name} measured no {', '.join(missing)}: the latch gave no level")
    return figures


def trip(label, common_mode, low, high):
    """The trip point, interpolated and confirmed, or else bisected on the sign of outp - outn
    from low to high. A bracket edge that the bisection never left is checked at the end, and a
    wrong one widens the bracket to 30 mV and starts again."""
    def positive(difference, run):
        return point(f"trip_{label}_{run}", common_mode, difference, TRIP_STEP, ["sign"])["sign"] > 0

    def latch(difference, run):
        name = f"trip_{label}_{run}"
        point(name, common_mode, difference, TRIP_STEP, ["sign"], LATCH)
        table = read_table(directory / name / "latch.txt", ["v(xcomparator.la)", "v(xcomparator.lb)"])
        return difference, table["time"], table["v(xcomparator.la)"] - table["v(xcomparator.lb)"]

    def interpolate():
        centre = (low + high) / 2
        for pair in range(PAIRS):
            estimate = zero_crossing(latch(centre - TRIP_PAIR, f"pair{pair}_low"),
                                     latch(centre + TRIP_PAIR, f"pair{pair}_high"), LINEAR_LEVEL)
            if estimate is None or not low <= estimate <= high:
                return None
            if abs(estimate - centre) <= TRIP_PAIR:
                break
            centre = estimate
        else:
            return None

        # Two runs half the tolerance either side leave the trip point within the bisection's
        # own bracket. A bracket that both leave on one side moves by the tolerance, up to
        # STEPS times, until its runs differ.
        below, above = estimate - TRIP_TOLERANCE / 2, estimate + TRIP_TOLERANCE / 2
        signs = [positive(below, "confirm_low"), positive(above, "confirm_high")]
        for step in range(STEPS + 1):
            if signs == [False, True]:
                return (below + above) / 2
            if step == STEPS or signs == [True, False]:
                return None
            if signs == [True, True]:
                below, above = below - TRIP_TOLERANCE, below
                signs = [positive(below, f"confirm_low_{step}"), True]
            else:
                below, above = above, above + TRIP_TOLERANCE
                signs = [False, positive(above, f"confirm_high_{step}")]
        return None

    def bisect(low, high, prefix):
        edge_low, edge_high = low, high
        run = 0
        while high - low > TRIP_TOLERANCE:
            middle = (low + high) / 2
            if positive(middle, f"{prefix}{run}"):
                high = middle
            else:
                low = middle
            run += 1
        if low == edge_low and positive(low, f"{prefix}low"):
            return None
        if high == edge_high and not positive(high, f"{prefix}high"):
            return None
        return (low + high) / 2

    found = interpolate()
    if found is None:
        print(f"trip point at {common_mode * 1e3:g} mV: interpolation not confirmed, bisecting")
        found = bisect(low, high, "")
    if found is None:
        found = bisect(-30e-3, 30e-3, "wide_")
    if found is None:
        sys.exit(f"the trip point at {common_mode * 1e3:g} mV is not within 30 mV")
    return found


def margin(folder, sign):
    """DL's rise less the latch's decision (its output difference past vdd/2), s, or None."""
    table = read_table(folder / "capture.txt", ["v(outp)", "v(outn)", "v(dl)"])
    times = table["time"]
    decided = np.nonzero(sign * (table["v(outp)"] - table["v(outn)"]) >= half)[0]
    risen = np.nonzero(table["v(dl)"] >= half)[0]
    if decided.size == 0 or risen.size == 0 or decided[0] == 0 or risen[0] == 0:
        return None
    return float(crossing(times, table["v(dl)"], risen[0], half)
                 - crossing(times, sign * (table["v(outp)"] - table["v(outn)"]), decided[0], half))


def crossing(times, values, index, level):
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + share * (times[index] - times[index - 1])


def resolving_residue(label, common_mode, trip_point, sign, learnt=None):
    """Smallest residue on one side of the trip point that is captured as ready at DONE, on a
    grid of RESIDUE_POINTS from RESIDUE_RANGE[0] to RESIDUE_RANGE[1], and what the search
    learnt: the latch's margin before DL at which a decision is just captured, and its tau.

    A decision is captured when the latch decides early enough before DL, and that margin
    grows with tau ln(residue). Given the margin and tau learnt by an earlier search, one run
    predicts the grid point where this side's decisions start to be captured, and that point
    and the one below it are simulated first. Without them the grid is bisected. A bound that
    already resolves, or one that does not, ends the search there, and the figure then lies
    outside the range that the rows allow."""
    side = "pos" if sign > 0 else "neg"
    grid = [RESIDUE_RANGE[0] * (RESIDUE_RANGE[1] / RESIDUE_RANGE[0]) ** (index / (RESIDUE_POINTS - 1))
            for index in range(RESIDUE_POINTS)]
    margins = {}

    def ready(index):
        name = f"residue_{label}_{side}_{index}"
        figures = point(name, common_mode, trip_point + sign * grid[index], SEARCH_STEP, ["rdy_done", "bit_done"])
        margins[index] = margin(directory / name, sign)
        right_bit = (figures["bit_done"] > half) == (sign > 0)
        return figures["rdy_done"] > half and right_bit

    def guess():
        if learnt is None:
            return None
        known = [(index, value) for index, value in margins.items() if value is not None]
        if not known:
            return learnt["index"]
        index, value = known[-1]
        # the grid point whose margin first reaches the learnt one
        steps = (learnt["margin"] - value) / (learnt["tau"] * math.log(grid[1] / grid[0]))
        return index + math.ceil(steps)

    low, high = first_passing(RESIDUE_POINTS, ready, guess, guesses=3)
    own = None
    if margins.get(low) is not None and margins.get(high) is not None:
        known = sorted((index, value) for index, value in margins.items() if value is not None)
        if len(known) >= 2:
            slope = np.polyfit([math.log(grid[index]) for index, _ in known], [value for _, value in known], 1)[0]
            if slope > 0:
                own = {"index": high, "margin": (margins[low] + margins[high]) / 2, "tau": float(slope)}
    if high == 0:
        return grid[0], own
    if low == RESIDUE_POINTS - 1:
        return grid[-1], own
    return math.sqrt(grid[low] * grid[high]), own


def cycle(name, common_mode, difference):
    control = CYCLE.format(half=half, end=CLOCK + (1 + DUTY) * PERIOD + 0.2e-9, done_delay=done_delay, hold=HOLD)
    figures = simulate(name, common_mode, difference, control)
    needed = ["dl_ns", "rdy_done", "bit_done", "rdy_low", "rdy_high", "bit_low", "bit_high", "rdy_cleared",
              "bit_cleared", "dl_reset", "i_deadline", "i_detector"]
    missing = [key for key in needed if key not in figures]
    if missing:
        sys.exit(f"cycle {name} measured no {', '.join(missing)}")
    return figures


def wrong_levels(figures, expect_bit):
    """Not ready at DONE, a wrong bit, rdy or bit leaving its rail between DONE and the end of
    the register's hold, rdy or bit not cleared by the next DL, or DL not reset before the next
    CLKC."""
    count = int(figures["rdy_done"] < half) + int((figures["bit_done"] > half) != expect_bit)
    count += int(figures["rdy_low"] < 0.9 * vdd)
    count += int(figures["bit_low"] < 0.9 * vdd) if expect_bit else int(figures["bit_high"] > 0.1 * vdd)
    return count + sum(figures[key] > 0.1 * vdd for key in ("rdy_cleared", "bit_cleared", "dl_reset"))


# trip points: the MSB's within 8 mV of zero, the later ones within 3 mV of it (wider if not there)
trips = {"msb": trip("msb", COMMON_MODES["msb"], -8e-3, 8e-3)}
for label in [label for label in COMMON_MODES if label != "msb"]:
    trips[label] = trip(label, COMMON_MODES[label], trips["msb"] - 3e-3, trips["msb"] + 3e-3)
for label, value in trips.items():
    print(f"trip_{label}_mv = {value * 1e3:.4f}")

# residues resolving by DL, both sides, three common modes
# The first search on each side bisects and learns the capture margin and tau that lead the
# guesses of the later ones on that side. The two sides need their own: at tt the margin at
# which a decision is just captured differed by about 8 ps between them.
searches = [(label, sign) for label in COMMON_MODES for sign in (1, -1)]
residues = {}
learnt = {}
with concurrent.futures.ThreadPoolExecutor(3) as pool:
    def search(job, hint=None):
        label, sign = job
        return resolving_residue(label, COMMON_MODES[label], trips[label], sign, hint)

    leads = searches[:2]
    for job, (residue, own) in zip(leads, pool.map(search, leads)):
        residues[job], learnt[job[1]] = residue, own
    rest = searches[2:]
    for job, (residue, _) in zip(rest, pool.map(lambda job: search(job, learnt[job[1]]), rest)):
        residues[job] = residue
for (label, sign), residue in residues.items():
    print(f"residue_{label}_{'pos' if sign > 0 else 'neg'}_mv = {residue * 1e3:.4f}")

# whole cycles: 1 LSB above the trip at the MSB and LSB common modes, full scale both ways
cases = {
    "msb": (COMMON_MODES["msb"], trips["msb"] + LSB, True),
    "lsb": (COMMON_MODES.get("lsb"), trips.get("lsb", 0) + LSB, True),
    "full_pos": (0.45, 0.9, True),
    "full_neg": (0.45, -0.9, False),
}
wrong = 0
for label in CASES:
    common_mode, difference, expect_bit = cases[label]
    figures = cycle(f"cycle_{label}", common_mode, difference)
    wrong += wrong_levels(figures, expect_bit)
    print(f"dl_{label}_ns = {figures['dl_ns']:.4f}")
    if label == "msb":
        # one decision's energy at 80 M decisions a second
        scale = vdd * PERIOD * 80e6 * 1e6
        print(f"power_deadline_uw = {-figures['i_deadline'] * scale:.4f}")
        print(f"power_detector_uw = {-figures['i_detector'] * scale:.4f}")
print(f"wrong_levels = {wrong}")
