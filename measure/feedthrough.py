"""Hold-mode feedthrough: the input tone at the held output, with offset and droop ramp removed."""

import argparse

import numpy as np

from .data import MeasureError, main, report, waveform


def tone(time, value, frequency, start, stop, points_per_period=64):
    if stop is None:
        stop = time[-1]
    if start < time[0] or stop > time[-1] or stop - start < 2 / frequency:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s is not two periods inside the record")
    grid = np.arange(start, stop, 1 / (frequency * points_per_period))
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid), grid - start])
    weights, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return np.hypot(weights[0], weights[1]), weights[3]


def run():
    parser = argparse.ArgumentParser(prog="measure.feedthrough")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="input differential peak (V)")
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--name", default="feedthrough_db")
    args = parser.parse_args()
    if args.freq <= 0 or args.amplitude <= 0:
        raise MeasureError("frequency and amplitude must be positive")
    amplitude, ramp = tone(*waveform(args.file), args.freq, args.start, args.stop)
    report(args.name, 20 * np.log10(max(amplitude, 1e-15) / args.amplitude))
    report("ramp_mv_per_us", ramp * 1e-3)


if __name__ == "__main__":
    main(run)
