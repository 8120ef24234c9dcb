"""Held samples of a track-and-hold output, read at the end of each hold."""

import argparse

import numpy as np

from .data import MeasureError, main, report, waveform


def held(time, value, start, period, count):
    instants = start + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"samples from {instants[0]:.4g} s to {instants[-1]:.4g} s lie outside the record "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    return instants, np.interp(instants, time, value)


def sfdr(samples, signal_bin):
    """Coherent record, no window: fundamental power over the largest other bin, DC left out."""
    count = len(samples)
    if not 0 < signal_bin < count // 2:
        raise MeasureError(f"bin {signal_bin} is not inside 1 to {count // 2 - 1}")
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    spurs = np.delete(power[1:], signal_bin - 1)
    if power[signal_bin] <= 0:
        raise MeasureError("no power at the signal bin")
    return 10 * np.log10(power[signal_bin] / max(spurs.max(), 1e-300)), 2 * np.sqrt(power[signal_bin]) / count


def harmonic_bin(signal_bin, count, order):
    """Bin that the order-th harmonic aliases into in a count-point record."""
    folded = order * signal_bin % count
    return min(folded, count - folded)


def harmonic(samples, signal_bin, order):
    """Power of a harmonic against the fundamental (dBc, negative)."""
    count = len(samples)
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    spur = harmonic_bin(signal_bin, count, order)
    if spur in (0, signal_bin):
        raise MeasureError(f"harmonic {order} of bin {signal_bin} falls on bin {spur} of {count}")
    return 10 * np.log10(max(power[spur], 1e-300) / power[signal_bin])


def sine_fit_error(samples, cycles):
    """Largest distance from the least-squares sine of known frequency (cycles over the record)."""
    count = len(samples)
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return np.max(np.abs(samples - basis @ weights)), np.hypot(*weights[:2])


def settle_time(instants, samples, start, band):
    """From start until the held value stays within band of the last held value."""
    outside = np.flatnonzero(np.abs(samples - samples[-1]) > band)
    if len(outside) == 0:
        return instants[0] - start
    if outside[-1] >= len(samples) - 2:
        raise MeasureError("the output had not settled by the end of the record")
    return instants[outside[-1] + 1] - start


def run():
    parser = argparse.ArgumentParser(prog="measure.samples")
    parser.add_argument("file")
    parser.add_argument("--t0", type=float, required=True, help="first sample instant (s)")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--count", type=int, required=True)
    kinds = parser.add_subparsers(dest="kind", required=True)
    spectrum = kinds.add_parser("sfdr")
    spectrum.add_argument("--bin", type=int, required=True)
    spectrum.add_argument("--name", default="sfdr_dbc")
    fit = kinds.add_parser("sinefit")
    fit.add_argument("--cycles", type=int, required=True)
    fit.add_argument("--name", default="fit_err_mv")
    settle = kinds.add_parser("settle")
    settle.add_argument("--start", type=float, required=True, help="enable time (s)")
    settle.add_argument("--band", type=float, default=1e-3)
    settle.add_argument("--name", default="settle_ns")
    args = parser.parse_args()
    if args.count < 4 or args.period <= 0:
        raise MeasureError("need a positive period and at least 4 samples")
    instants, samples = held(*waveform(args.file), args.t0, args.period, args.count)
    if args.kind == "sfdr":
        ratio, amplitude = sfdr(samples, args.bin)
        report(args.name, ratio)
        report("amplitude_mv", amplitude * 1e3)
        report("hd2_dbc", harmonic(samples, args.bin, 2))
        report("hd3_dbc", harmonic(samples, args.bin, 3))
    elif args.kind == "sinefit":
        error, amplitude = sine_fit_error(samples, args.cycles)
        report(args.name, error * 1e3)
        report("amplitude_mv", amplitude * 1e3)
    else:
        report(args.name, settle_time(instants, samples, args.start, args.band) * 1e9)
        report("final_mv", samples[-1] * 1e3)


if __name__ == "__main__":
    main(run)
