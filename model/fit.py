"""Fits that turn the chain's block benches into the model's parameters."""

import numpy as np
from numpy.polynomial import polynomial

from measure.data import MeasureError


def poly_fit(x, y, degree):
    """Least-squares polynomial, coefficients from the constant term up."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) != len(y) or len(np.unique(x)) <= degree:
        raise MeasureError(f"a degree-{degree} fit needs more than {degree} distinct points, got {len(np.unique(x))}")
    return polynomial.polyfit(x, y, degree)


def poly_value(coefficients, x):
    return polynomial.polyval(x, coefficients)


def step_tau(time, response, start, ramp, stop):
    """One-pole time constant from the area between a step response and its final value.

    The input ramps linearly from start over ramp seconds, so the area over the step height is tau + ramp/2.
    """
    inside = (time >= start - ramp) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"fewer than 20 points of the step between {start:.4g} s and {stop:.4g} s")
    before = np.interp(start, time, response)
    final = np.interp(stop, time, response)
    height = final - before
    if abs(height) < 1e-3:
        raise MeasureError(f"the step moved the response by {height * 1e3:.3g} mV only")
    grid = np.linspace(start, stop, 20001)
    shortfall = (final - np.interp(grid, time, response)) / height
    area = np.sum((shortfall[1:] + shortfall[:-1]) / 2 * np.diff(grid))
    tau = area - ramp / 2
    if not 0 < tau < (stop - start) / 5:
        raise MeasureError(f"step time constant {tau:.3g} s is not inside the window")
    return tau


def tracked_sine(time, amplitude, frequency, tau):
    """Steady state of a one-pole filter with time constant tau driven by amplitude x sin(2 pi f t)."""
    omega = 2 * np.pi * frequency
    return amplitude / np.hypot(1, omega * tau) * np.sin(omega * time - np.arctan(omega * tau))


def sine_mean(start, stop, amplitude, frequency):
    """Mean of amplitude x sin(2 pi f t) over each window."""
    omega = 2 * np.pi * frequency
    return amplitude * (np.cos(omega * start) - np.cos(omega * stop)) / (omega * (stop - start))


def droop_fit(rate, held, input_mean):
    """d0 + d1 v_held + d2 v_in by least squares; v_held and v_in must not move together."""
    basis = np.column_stack([np.ones_like(held), held, input_mean])
    if len(rate) < 6 or np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("held value and input during the hold do not separate the droop terms")
    weights, *_ = np.linalg.lstsq(basis, rate, rcond=None)
    return weights


def aperture_fit(falls, levels, held, transfer, amplitude, frequency, tau, droop=None, degree=3, iterations=30):
    """Sampling instant t_s = fall + a(v) that makes transfer(tracked input at t_s) + droop match each held value.

    v is the input at the fall of the clock (levels), as the model takes it. droop, a function of
    (sampled value, t_s), gives what the hold adds before the read; it is left out when None. A gain
    error of the whole transfer is fitted beside a(v) and returned, because the one-pole track path
    does not carry the chain's small gain change with frequency; it is in phase with the signal and
    leaves a(v) alone.
    """
    falls = np.asarray(falls, float)
    levels = np.asarray(levels, float)
    held = np.asarray(held, float)
    if not len(falls) == len(levels) == len(held) or len(falls) < 4 * (degree + 2):
        raise MeasureError("too few held samples for the sampling-instant fit")
    omega = 2 * np.pi * frequency
    slope_transfer = polynomial.polyder(transfer)
    powers = levels[:, None] ** np.arange(degree + 1)
    coefficients = np.zeros(degree + 1)
    gain = 1.0
    for _ in range(iterations):
        instants = falls + powers @ coefficients
        value = tracked_sine(instants, amplitude, frequency, tau)
        tracked = poly_value(transfer, value)
        predicted = gain * tracked
        if droop is not None:
            predicted = predicted + droop(value, instants)
        residual = held - predicted
        rate = amplitude / np.hypot(1, omega * tau) * omega * np.cos(omega * instants - np.arctan(omega * tau))
        sensitivity = gain * poly_value(slope_transfer, value) * rate
        basis = np.column_stack([sensitivity[:, None] * powers, tracked])
        change, *_ = np.linalg.lstsq(basis, residual, rcond=None)
        coefficients = coefficients + change[:-1]
        gain = gain + change[-1]
        if np.max(np.abs(change[:-1])) < 1e-17 and abs(change[-1]) < 1e-12:
            break
    else:
        raise MeasureError("the sampling-instant fit did not converge")
    return coefficients, gain - 1, residual
