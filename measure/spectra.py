"""Spectra of coherent records: SFDR and SNDR.

The record must hold a whole number of input cycles, so no window is used and the
fundamental falls in one bin. DC is never counted as a spur or as noise.
"""

import numpy as np

from .checks import record


def power_bins(samples):
    """Power in each bin from DC to Nyquist of a coherent record."""
    values = record(samples, "samples", least=8)
    values = values - values.mean()
    return np.abs(np.fft.rfft(values)) ** 2


def fundamental_bin(power):
    """The strongest bin above DC."""
    if power.size < 3 or not np.any(power[1:] > 0):
        raise ValueError("the record has no signal above DC")
    return 1 + int(np.argmax(power[1:]))


def sfdr_db(samples, signal_bin=None):
    """Fundamental against the largest other bin, DC excluded, in dB."""
    power = power_bins(samples)
    signal_bin = fundamental_bin(power) if signal_bin is None else signal_bin
    others = np.delete(power[1:], signal_bin - 1)
    spur = others.max()
    if spur <= 0:
        raise ValueError("the record has no spur to compare with")
    return 10 * np.log10(power[signal_bin] / spur)


def sndr_db(samples, signal_bin=None):
    """Fundamental against everything else above DC, in dB."""
    power = power_bins(samples)
    signal_bin = fundamental_bin(power) if signal_bin is None else signal_bin
    rest = power[1:].sum() - power[signal_bin]
    if rest <= 0:
        raise ValueError("the record has neither noise nor distortion")
    return 10 * np.log10(power[signal_bin] / rest)


def enob(sndr):
    """Effective number of bits of an SNDR in dB, against a full-scale sine's 6.02 N + 1.76 dB."""
    return (sndr - 1.76) / 6.02
