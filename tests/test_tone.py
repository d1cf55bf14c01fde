import math

import pytest

from measure.tone import sine_delay

FREQUENCY = 4.84375e6
FRAME = 100e-9


@pytest.mark.parametrize("segment, quarters", [(0, 0), (1, 1), (2, 2), (3, 3), (4, 0)])
def test_segments_of_sixteen_frames_start_a_quarter_cycle_apart(segment, quarters):
    # 16 frames are 7.75 cycles of the tone
    assert sine_delay(FREQUENCY, segment * 16 * FRAME) == pytest.approx(quarters / 4 / FREQUENCY, abs=1e-15)


def test_delayed_sine_has_the_phase_of_the_record():
    lag = 3 * 16 * FRAME
    delay = sine_delay(FREQUENCY, lag)
    for time in (187.7e-9, 911.3e-9, 1.7e-6):
        segment = math.sin(2 * math.pi * FREQUENCY * (time - delay))
        record = math.sin(2 * math.pi * FREQUENCY * (time + lag))
        assert segment == pytest.approx(record, abs=1e-9)


@pytest.mark.parametrize("frequency, lag", [(0, 1e-6), (-1e6, 1e-6), (1e6, -1e-9), (1e6, math.nan)])
def test_bad_arguments_fail(frequency, lag):
    with pytest.raises(ValueError):
        sine_delay(frequency, lag)
