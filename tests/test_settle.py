import math

import numpy as np
import pytest

from measure import settle

VDD = 1.2
TAU = 0.3e-9
STEP = 0.45
EDGE = 5e-9
END = 20e-9


def decay(amplitude=STEP, final=0.2, sign=1.0, times=None):
    times = np.linspace(0, 25e-9, 25001) if times is None else times
    after = np.clip(times - EDGE, 0, None)
    values = final + sign * amplitude * np.exp(-after / TAU)
    values[times < EDGE] = final + sign * amplitude
    return times, values


def test_an_exponential_settles_after_tau_times_the_log_of_its_ratio():
    times, values = decay()
    moment, final = settle.settle(times, values, EDGE, END)
    assert final == pytest.approx(0.2, abs=1e-9)
    assert moment - EDGE == pytest.approx(TAU * math.log(STEP / settle.TOLERANCE), abs=2e-12)


def test_an_undershoot_settles_where_it_last_leaves_the_band():
    times, values = decay(sign=-1.0)
    moment, _ = settle.settle(times, values, EDGE, END)
    assert moment - EDGE == pytest.approx(TAU * math.log(STEP / settle.TOLERANCE), abs=2e-12)
    # a late excursion of 3 mV at 12 ns sets the moment at its end
    bump = (times > 12e-9) & (times < 12.5e-9)
    values[bump] -= 3e-3
    moment, _ = settle.settle(times, values, EDGE, END)
    assert 12.5e-9 - 2e-12 <= moment <= 12.5e-9 + 2e-12


def test_a_plate_that_does_not_move_is_no_step_unless_quiet():
    times = np.linspace(0, 25e-9, 2501)
    values = np.full_like(times, 0.3)
    with pytest.raises(ValueError, match="no step"):
        settle.settle(times, values, EDGE, END)
    assert settle.settle(times, values, EDGE, END, quiet=True) == (EDGE, pytest.approx(0.3))


def test_a_wait_too_short_for_the_final_value_fails():
    times, values = decay()
    values = values + (times - EDGE).clip(0) * 2e4            # 20 uV/ns drift, 0.02 mV over the final span
    settle.settle(times, values, EDGE, END)
    values = values + (times - EDGE).clip(0) * 1e6            # 1 mV/ns
    with pytest.raises(ValueError, match="still moving"):
        settle.settle(times, values, EDGE, END)


def test_a_record_that_misses_the_window_or_is_garbled_fails():
    times, values = decay()
    with pytest.raises(ValueError):
        settle.settle(times, values, EDGE, 30e-9)
    with pytest.raises(ValueError):
        settle.settle(times, values, 19.5e-9, END)
    garbled = values.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        settle.settle(times, garbled, EDGE, END)
    with pytest.raises(ValueError):
        settle.settle(times[::-1], values, EDGE, END)
    with pytest.raises(ValueError):
        settle.settle(times, values[:-1], EDGE, END)


def test_crossings_are_interpolated_and_a_missing_one_fails():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert settle.crossing(times, values, 0.5, 0.0, True) == pytest.approx(0.5)
    assert settle.crossing(times, values, 0.25, 1.0, False) == pytest.approx(2.75)
    with pytest.raises(ValueError):
        settle.crossing(times, values, 0.5, 2.9, False)
    with pytest.raises(ValueError):
        settle.crossing(times, values, 2.0, 0.0, True)
    assert list(settle.rising_edges(np.arange(6.0), np.array([0, 1, 0, 0, 1, 1.0]), 0.5)) == [0.5, 3.5]


def test_margins_move_with_the_duty_cycle():
    delay, settled = 1.2e-9, 1.7e-9
    moment = settle.DUTY * settle.PERIOD + delay + settled
    found = settle.margins(0.0, moment)
    assert found[0.55] == pytest.approx(0.45 * settle.PERIOD - delay - settled)
    assert found[0.50] - found[0.55] == pytest.approx(0.05 * settle.PERIOD)
    assert found[0.45] - found[0.55] == pytest.approx(0.10 * settle.PERIOD)


def test_the_fixture_moves_each_line_at_clkc_fall_plus_the_delay():
    delay = 1.2e-9
    body, steps = settle.fixture(delay)
    assert [bit for bit, _, _ in steps] == list(settle.BITS)
    bit, rise, edge = steps[1]
    assert rise == pytest.approx(settle.FIRST + settle.SPACING)
    assert edge == pytest.approx(rise + 0.55 * settle.PERIOD + delay)
    line = next(text for text in body.splitlines() if text.startswith(f"vswp{bit} "))
    assert f"{edge - settle.EDGE / 2!r} {{vdd}} {edge + settle.EDGE / 2!r} 0" in line
    assert "xdn topn high high high high high high high vref" in body
    assert "rref vref_src vref 50" in body


def synthetic_steps(delay=1.0e-9):
    """A table of two steps with known settling: the top plate decays from each edge with
    TAU, the other side by a tenth of it."""
    _, steps = settle.fixture(delay, bits=(6, 5))
    times = np.linspace(0, settle.stop_time(steps), 200001)
    clock = np.zeros_like(times)
    topp = np.full_like(times, 0.9)
    topn = np.full_like(times, 0.01)
    vref = np.full_like(times, 0.9)
    table = {"time": times}
    for (bit, rise, edge), amplitude in zip(steps, (0.45, 0.225)):
        clock[(times >= rise) & (times < rise + settle.DUTY * settle.PERIOD)] = VDD
        table[f"v(swp{bit})"] = np.where(times < edge, VDD, 0.0)
        after = times >= edge
        level = topp[after][0] - amplitude
        topp[after] = level - amplitude * 0.2 * np.exp(-(times[after] - edge) / TAU)
        topn[after] = 0.01 - 0.1 * amplitude * np.exp(-(times[after] - edge) / TAU)
        vref[after] = 0.9 - 0.1 * amplitude * np.exp(-(times[after] - edge) / TAU)
    table.update({"v(clkc)": clock, "v(topp)": topp, "v(topn)": topn, "v(vref)": vref})
    return table, steps


def test_steps_are_timed_from_the_measured_switch_edge():
    table, steps = synthetic_steps()
    found = settle.steps_settled(table, steps, VDD)
    for step, (bit, rise, edge), amplitude in zip(found, steps, (0.45, 0.225)):
        assert step["bit"] == bit
        assert step["edge"] == pytest.approx(edge, abs=1e-12)
        assert step["clock_rise"] == pytest.approx(rise, abs=1e-12)
        expected = TAU * math.log(0.2 * amplitude / settle.TOLERANCE)
        assert step["top"] == pytest.approx(expected, abs=3e-12)
        # the difference carries the top plate's error less the other side's
        assert step["diff"] == pytest.approx(TAU * math.log(0.1 * amplitude / settle.TOLERANCE), abs=3e-12)
        assert step["step"] == pytest.approx(amplitude, rel=1e-3)
        assert step["sag"] == pytest.approx(0.1 * amplitude, rel=1e-3)
    assert settle.worst(found)["bit"] == 6


def test_a_switch_line_that_never_moves_fails():
    table, steps = synthetic_steps()
    table["v(swp5)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError):
        settle.steps_settled(table, steps, VDD)
    table, steps = synthetic_steps()
    table["v(clkc)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        settle.steps_settled(table, steps, VDD)


def frame(settled_at, first=50e-9, late=None, unknown=None, extra_rise=None):
    """A frame of 8 decisions: CLKC in each cycle, the higher side's line of each bit dropping
    settled_at after CLKC's rise; `late` drops one decision's line later, `unknown` holds one
    line at mid-rail."""
    times = np.linspace(0, first + 9 * settle.PERIOD, 90001)
    table = {"time": times, "v(clkc)": np.zeros_like(times)}
    for index in range(8):
        rise = first + index * settle.PERIOD
        table["v(clkc)"][(times >= rise) & (times < rise + settle.PERIOD / 2)] = VDD
    if extra_rise is not None:
        table["v(clkc)"][(times >= extra_rise) & (times < extra_rise + 0.5e-9)] = VDD
    for bit in settle.BITS:
        index = 6 - bit
        drop = first + index * settle.PERIOD + (late[1] if late and late[0] == index else settled_at)
        side_dropped = "p" if bit % 2 else "n"
        for side in "pn":
            line = np.full_like(times, VDD)
            if side == side_dropped:
                line[times >= drop] = 0.0
            table[f"v(sw{side}{bit})"] = line
    if unknown:
        table[f"v({unknown})"][times > first + 5 * settle.PERIOD] = VDD / 2
    return table


def test_every_decision_completes_when_its_lines_drop_before_the_deadline():
    table = frame(6.0e-9)
    assert settle.decisions_completed(table, VDD, 50e-9, 1.7e-9) == 8
    # 6.0 ns after CLKC is past 8.33 - 2.5 ns
    assert settle.decisions_completed(table, VDD, 50e-9, 2.5e-9) == 1


def test_a_late_line_or_an_unknown_costs_its_decision():
    assert settle.decisions_completed(frame(6.0e-9, late=(2, 7.0e-9)), VDD, 50e-9, 1.7e-9) == 7
    # a line at mid-rail from the sixth cycle on fails every decision read after it
    assert settle.decisions_completed(frame(6.0e-9, unknown="swn0"), VDD, 50e-9, 1.7e-9) == 5


def test_frames_without_clkc_or_with_a_double_rise_fail():
    table = frame(6.0e-9)
    table["v(clkc)"][:] = 0.0
    assert settle.decisions_completed(table, VDD, 50e-9, 1.7e-9) == 0
    with pytest.raises(ValueError, match="two CLKC rises"):
        settle.decisions_completed(frame(6.0e-9, extra_rise=50e-9 + 2.8 * settle.PERIOD), VDD, 50e-9, 1.7e-9)
    table = frame(6.0e-9)
    del table["v(swp3)"]
    with pytest.raises(KeyError):
        settle.decisions_completed(table, VDD, 50e-9, 1.7e-9)
