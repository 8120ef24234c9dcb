import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.data import MeasureError
from model import bench, fit, spectrum

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREQUENCY = 31 / 64 * 40e6
FALLS = 500e-9 + 12.525e-9 + 25e-9 * np.arange(64)
LEVELS = 0.4 * np.sin(2 * np.pi * FREQUENCY * FALLS)


# fits

def test_polynomial_from_exact_samples():
    coefficients = np.array([2e-3, 0.97, -0.011, 0.035, 0.0, -0.08])
    x = np.linspace(-0.4, 0.4, 17)
    recovered = fit.poly_fit(x, fit.poly_value(coefficients, x), 5)
    assert recovered == pytest.approx(coefficients, abs=1e-9)


def test_polynomial_needs_enough_points():
    with pytest.raises(MeasureError):
        fit.poly_fit([0.1, 0.2, 0.3], [1, 2, 3], 5)


@pytest.mark.parametrize("aperture", [[0.45e-9, 0, 0, 0], [0.42e-9, 25e-12, -40e-12, 60e-12]])
def test_known_delay_recovered(aperture):
    tau = 0.35e-9
    transfer = np.array([1e-3, 0.96, 0.01, -0.03, 0, 0])
    instants = FALLS + fit.poly_value(aperture, LEVELS)
    held = fit.poly_value(transfer, fit.tracked_sine(instants, 0.4, FREQUENCY, tau))
    recovered, gain_error, residual = fit.aperture_fit(FALLS, LEVELS, held, transfer, 0.4, FREQUENCY, tau)
    assert recovered == pytest.approx(aperture, abs=0.05e-12)
    assert np.max(np.abs(residual)) < 1e-9


def test_delay_sign_follows_the_held_values():
    # a later sampling instant on a rising input holds a higher value
    transfer = np.array([0, 1.0, 0, 0, 0, 0])
    held = fit.tracked_sine(FALLS + 0.6e-9, 0.4, FREQUENCY, 0.3e-9)
    recovered, _, _ = fit.aperture_fit(FALLS, LEVELS, held, transfer, 0.4, FREQUENCY, 0.3e-9)
    assert recovered[0] == pytest.approx(0.6e-9, abs=0.01e-12)


def test_step_time_constant_of_a_ramped_pole():
    tau, ramp, start = 0.37e-9, 50e-12, 100e-9
    time = np.linspace(90e-9, 115e-9, 50001)
    elapsed = np.clip(time - start, 0, None)
    # one pole driven by a ramp of duration ramp and height 0.4
    response = 0.4 / ramp * (np.minimum(elapsed, ramp) - tau * (1 - np.exp(-np.minimum(elapsed, ramp) / tau)))
    after = elapsed > ramp
    at_end = 0.4 / ramp * (ramp - tau * (1 - np.exp(-ramp / tau)))
    response[after] = 0.4 + (at_end - 0.4) * np.exp(-(elapsed[after] - ramp) / tau)
    assert fit.step_tau(time, response - 0.2, start, ramp, start + 9e-9) == pytest.approx(tau, rel=1e-3)
    assert fit.step_tau(time, 0.2 - response, start, ramp, start + 9e-9) == pytest.approx(tau, rel=1e-3)


def test_step_that_does_not_move_fails():
    time = np.linspace(0, 20e-9, 1000)
    with pytest.raises(MeasureError):
        fit.step_tau(time, np.full_like(time, 0.1), 5e-9, 50e-12, 14e-9)


def test_droop_terms_recovered():
    start, stop = FALLS + 3e-9, FALLS + 12.375e-9
    held = 0.95 * LEVELS
    mean = fit.sine_mean(start, stop, 0.4, FREQUENCY)
    rate = 2e3 - 5e3 * held + 8e3 * mean
    assert fit.droop_fit(rate, held, mean) == pytest.approx([2e3, -5e3, 8e3], rel=1e-6)


def test_sine_mean_matches_the_integral():
    start, stop = np.array([1e-9, 7e-9]), np.array([9e-9, 19e-9])
    for a, b, mean in zip(start, stop, fit.sine_mean(start, stop, 0.4, FREQUENCY)):
        grid = np.linspace(a, b, 100001)
        assert mean == pytest.approx(np.mean(0.4 * np.sin(2 * np.pi * FREQUENCY * grid)), abs=1e-6)


def test_droop_needs_separate_inputs():
    held = np.linspace(-0.4, 0.4, 20)
    with pytest.raises(MeasureError):
        fit.droop_fit(held * 3, held, 2 * held)


# spectra

def test_sndr_with_known_noise():
    count, signal_bin, sigma = 4096, 1951, 1e-3
    k = np.arange(count)
    noise = np.random.default_rng(7).normal(0, sigma, count)
    wave = 0.4 * np.sin(2 * np.pi * signal_bin * k / count) + noise
    assert spectrum.sndr(wave, signal_bin) == pytest.approx(10 * np.log10(0.08 / sigma ** 2), abs=0.2)


def test_sndr_counts_a_spur_with_the_noise():
    count, signal_bin = 4096, 1951
    k = np.arange(count)
    wave = 0.4 * np.sin(2 * np.pi * signal_bin * k / count) + 0.4e-3 * np.cos(2 * np.pi * 239 * k / count)
    assert spectrum.sndr(wave, signal_bin) == pytest.approx(60, abs=0.01)


def test_model_record_wrong_length_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("".join(f"{k} {0.1 * k:.6e}\n" for k in range(127)))
    with pytest.raises(MeasureError):
        spectrum.record(path, 128)
    assert len(spectrum.record(path, 127)) == 127


# ngspice output

def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.traces(tmp_path / "sine.txt", 2, 1e-9)


def test_garbled_wave_fails():
    with pytest.raises(MeasureError):
        bench.traces(CASES / "model_sine_garbled.txt", 2, 0.5e-12)


def test_wave_cut_short_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("".join(f" {k * 1e-9:.6e} {k * 1e-3:.6e}\n" for k in range(100)))
    assert len(bench.traces(path, 1, 99e-9)[0]) == 100
    with pytest.raises(bench.BenchError):
        bench.traces(path, 1, 575e-9)


def test_noise_figure_not_printed_fails():
    output = (CASES / "model_noise_cut.log").read_text()
    assert bench.printed(output, ["gain"], "noise")["gain"] == pytest.approx(0.98395)
    with pytest.raises(bench.BenchError):
        bench.printed(output, ["track_uvrms", "gain", "hold_uvrms"], "noise")


NOISE_BOTTOM_LOG = """first_uvrms = 6.7100500000e+01
island_uvrms = 1.8337800000e+02
floating = 2.3734400000e+05
grounded = 1.5160800000e+04
gain = 9.8394900000e-01
hold_uvrms = 1.2633614934e+02
ngspice-45 done
"""


def test_first_mode_noise_is_the_track_run():
    output = "track_uvrms = 65.703\ngain = 0.98395\nhold_uvrms = 124.1\n"
    sampled, follower, figures = bench.noise_terms(output, "first")
    assert sampled == 65.703 * 0.98395 * 1e-6
    assert follower == pytest.approx(124.1e-6)
    assert figures == {}


def test_second_sample_share_is_the_capacitance_ratio():
    # responses to the same charge at 10 MHz: C_top with Ch in series with the plate, against C_top + Ch
    omega = 2 * np.pi * 10e6
    top, hold, plate = 0.1e-12, 2.0e-12, 40e-15
    effective = top + hold * plate / (hold + plate)
    share = bench.second_share(1 / (omega * effective), 1 / (omega * (top + hold)))
    assert share == pytest.approx(effective / (top + hold), rel=1e-12)


@pytest.mark.parametrize("floating, grounded", [(1e4, 2e4), (0.0, 1e3), (1e4, -1.0), (float("nan"), 1e3)])
def test_impossible_share_fails(floating, grounded):
    with pytest.raises(bench.BenchError):
        bench.second_share(floating, grounded)


def test_bottom_mode_noise_adds_the_second_sample():
    sampled, follower, figures = bench.noise_terms(NOISE_BOTTOM_LOG, "bottom")
    share = 1.5160800000e+04 / 2.3734400000e+05
    assert figures["second_share"] == pytest.approx(share)
    assert figures["second_sample_uv"] == pytest.approx(share * 183.378)
    assert sampled == pytest.approx(np.hypot(67.1005, share * 183.378) * 0.983949e-6, rel=1e-12)
    assert follower == pytest.approx(126.33614934e-6)


def test_bottom_mode_needs_its_own_noise_deck():
    output = (CASES / "model_noise_cut.log").read_text() + "hold_uvrms = 124.1\ntrack_uvrms = 65.7\n"
    assert bench.noise_terms(output, "first")[0] > 0
    with pytest.raises(bench.BenchError):
        bench.noise_terms(output, "bottom")


def test_block_decks_take_the_mode():
    for name in ("staircase", "sine", "step", "record", "noise", "noise_bottom"):
        assert "@BOTTOM_PLATE@" in (bench.DECKS / f"model_{name}.sp").read_text(), name


def test_parameter_sets_differ_only_in_the_title(tmp_path):
    parameters = {name: 1e-3 * k for k, name in enumerate(bench.ORDER[:-2])}
    bench.write_parameters(tmp_path / "first.txt", parameters, "slow", noise=True, seed=3)
    bench.write_parameters(tmp_path / "bottom.txt", parameters, "slow", noise=True, seed=3, mode="bottom")
    first = (tmp_path / "first.txt").read_text().splitlines()
    bottom = (tmp_path / "bottom.txt").read_text().splitlines()
    assert first[0].startswith("# bh_model parameters at the slow corner")
    assert "bottom-plate mode" in bottom[0]
    assert first[1:] == bottom[1:]


def test_bottom_mode_runs_the_model_with_its_set(tmp_path, monkeypatch):
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    monkeypatch.setattr(bench, "record", lambda path, count: np.zeros(count))
    params = tmp_path / "bh_params_bottom.txt"
    bench.run_model("icarus", params, 128, 61, tmp_path / "out.txt", bottom=True)
    bench.run_model("icarus", params, 128, 61, tmp_path / "out.txt")
    out = str(tmp_path / "out.txt")
    assert calls[0][2:] == ["--bottom-plate", str(params), "icarus", str(params), "128", "61", out]
    assert calls[1][2:] == ["icarus", str(params), "128", "61", out]


def test_unknown_mode_fails():
    result = subprocess.run([sys.executable, "-m", "model.bench", "--mode", "top"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "--mode" in result.stderr


def test_ngspice_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "DECKS", CASES)
    with pytest.raises(bench.BenchError):
        bench.simulate("broken", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_bench_without_corner_fails():
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": "/nokit"}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_plot_without_records_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.plot_spectra", str(tmp_path), "--corner", "typical",
                             "--out", str(tmp_path / "spectrum.png")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "spectrum.png").exists()
