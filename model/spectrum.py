"""Spectra of coherent held-sample records."""

import numpy as np

from measure.data import MeasureError, columns
from measure.samples import sfdr


def power_spectrum(samples):
    return np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2


def sndr(samples, signal_bin):
    """Coherent record, no window: fundamental power over every other bin but DC (and Nyquist counted once)."""
    count = len(samples)
    if not 0 < signal_bin < count // 2:
        raise MeasureError(f"bin {signal_bin} is not inside 1 to {count // 2 - 1}")
    power = power_spectrum(samples)
    rest = np.sum(np.delete(power[1:], signal_bin - 1))
    if power[signal_bin] <= 0 or rest <= 0:
        raise MeasureError("no power at the signal bin, or none beside it")
    return 10 * np.log10(power[signal_bin] / rest)


def spectrum_dbc(samples, signal_bin):
    """Each bin from 0 to N/2 against the fundamental (dBc)."""
    power = power_spectrum(samples)
    return 10 * np.log10(np.maximum(power, 1e-300) / power[signal_bin])


def record(path, count):
    """Held samples of a model record, one 'index value' line each, indices 0 to count - 1 in order."""
    index, value = columns(path, 2)
    if len(index) != count or np.any(index != np.arange(count)):
        raise MeasureError(f"{path}: expected indices 0 to {count - 1}, got {len(index)} lines")
    return value


__all__ = ["record", "sfdr", "sndr", "spectrum_dbc"]
