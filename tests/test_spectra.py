import numpy as np
import pytest

from measure.spectra import enob, sfdr_db, sndr_db

N, BIN = 64, 31


def tone(amplitude=1.0, harmonics=(), noise=None):
    n = np.arange(N)
    signal = amplitude * np.sin(2 * np.pi * BIN * n / N)
    for order, level in harmonics:
        signal += level * np.sin(2 * np.pi * ((order * BIN) % N) * n / N + 0.3)
    return signal + (noise if noise is not None else 0)


def test_sfdr_of_one_spur():
    assert sfdr_db(tone(harmonics=[(3, 1e-3)])) == pytest.approx(60.0, abs=0.01)


def test_sfdr_halving_the_spur_gains_6_db():
    assert sfdr_db(tone(harmonics=[(3, 0.5e-3)])) - sfdr_db(tone(harmonics=[(3, 1e-3)])) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_sfdr_takes_the_larger_spur_in_either_order(order):
    levels = {2: 1e-3, 3: 0.25e-3}
    assert sfdr_db(tone(harmonics=[(h, levels[h]) for h in order])) == pytest.approx(60.0, abs=0.01)


def test_sfdr_ignores_dc_and_gain():
    assert sfdr_db(5 + 0.2 * tone(harmonics=[(3, 1e-3)])) == pytest.approx(60.0, abs=0.01)


def test_sfdr_of_an_inverted_record_is_the_same():
    assert sfdr_db(-tone(harmonics=[(2, 1e-3)])) == pytest.approx(60.0, abs=0.01)


def test_sndr_sums_every_spur():
    # two spurs each 60 dB down make 57 dB
    assert sndr_db(tone(harmonics=[(2, 1e-3), (3, 1e-3)])) == pytest.approx(56.99, abs=0.01)


def test_sndr_of_an_ideal_8_bit_quantiser():
    n = np.arange(4096)
    lsb = 2 / 256
    signal = np.floor(np.sin(2 * np.pi * 2027 * n / 4096) / lsb) * lsb + lsb / 2
    assert sndr_db(signal) == pytest.approx(49.9, abs=0.3)


@pytest.mark.parametrize("bad", [[], [1.0] * 4, [[1.0] * 8] * 2, [0.0] * 7 + [np.nan], np.zeros(64)])
def test_bad_records_fail(bad):
    with pytest.raises(ValueError):
        sfdr_db(bad)


def test_enob_of_the_ideal_quantisers():
    assert enob(6.02 * 8 + 1.76) == pytest.approx(8.0)
    assert enob(49.92) == pytest.approx(8.0, abs=0.001)


def test_enob_of_an_ideal_8_bit_quantiser_record():
    n = np.arange(4096)
    codes = np.clip(np.floor(128 + 128 * np.sin(2 * np.pi * 2027 * n / 4096)), 0, 255)
    assert enob(sndr_db(codes)) == pytest.approx(8.0, abs=0.05)
