import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import feedthrough, linefit, samples, stress
from measure.data import MeasureError, columns
from rawcase import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_wave(path, time, value, header=True):
    lines = [" time v(out_p)-v(out_n)"] * header + [f" {t:.12e} {v:.12e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(module, *args):
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# spectrum

def coherent(count=128, signal_bin=61, spurs=()):
    k = np.arange(count)
    wave = 0.4 * np.sin(2 * np.pi * signal_bin * k / count + 0.3)
    for spur_bin, dbc in spurs:
        wave += 0.4 * 10 ** (dbc / 20) * np.cos(2 * np.pi * spur_bin * k / count)
    return wave


def test_sfdr_known_spur():
    ratio, amplitude = samples.sfdr(coherent(spurs=[(5, -70)]), 61)
    assert ratio == pytest.approx(70, abs=0.01)
    assert amplitude == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("order", [[(5, -70), (40, -64)], [(40, -64), (5, -70)]])
def test_sfdr_picks_largest_spur_in_either_order(order):
    assert samples.sfdr(coherent(spurs=order), 61)[0] == pytest.approx(64, abs=0.01)


def test_harmonics_alias_to_their_bins():
    assert samples.harmonic_bin(61, 128, 2) == 6
    assert samples.harmonic_bin(61, 128, 3) == 55
    wave = coherent(spurs=[(6, -80), (55, -63)])
    assert samples.harmonic(wave, 61, 2) == pytest.approx(-80, abs=0.01)
    assert samples.harmonic(wave, 61, 3) == pytest.approx(-63, abs=0.01)


def test_harmonic_on_the_fundamental_fails():
    with pytest.raises(MeasureError):
        samples.harmonic(coherent(count=64, signal_bin=16), 16, 4)


def test_sfdr_wrong_bin_is_caught():
    assert samples.sfdr(coherent(spurs=[(5, -70)]), 60)[0] < 0


def test_sine_fit_finds_one_bump():
    wave = coherent(count=32, signal_bin=7)
    wave[11] += 3e-3
    error, amplitude = samples.sine_fit_error(wave, 7)
    assert error == pytest.approx(3e-3 * (1 - 3 / 32), rel=0.02)
    assert amplitude == pytest.approx(0.4, rel=1e-3)


def test_settle_time_of_exponential():
    instants = 25e-9 * np.arange(60)
    wave = 0.3 - 0.3 * np.exp(-instants / 50e-9)
    # 0.3 exp(-t/50n) < 1m after t = 50n ln(300) = 285 ns, so the 12th sample (300 ns) is the first that stays
    assert samples.settle_time(instants, wave, 0.0, 1e-3) == pytest.approx(300e-9)
    assert samples.settle_time(instants, wave, 100e-9, 1e-3) == pytest.approx(200e-9)


def test_settle_time_rejects_a_record_still_moving():
    instants = 25e-9 * np.arange(20)
    with pytest.raises(MeasureError):
        samples.settle_time(instants, instants * 1e5, 0.0, 1e-3)


def test_held_values_are_read_at_the_end_of_each_hold():
    time = np.linspace(0, 1e-6, 100001)
    staircase = np.floor(time / 25e-9) * 2e-3
    instants, values = samples.held(time, staircase, 24.9e-9, 25e-9, 8)
    assert values == pytest.approx(2e-3 * np.arange(8), abs=1e-9)
    with pytest.raises(MeasureError):
        samples.held(time, staircase, 0.9e-6, 25e-9, 8)


def test_unsettled_record_fails(tmp_path):
    time = np.linspace(0, 1e-6, 4001)
    write_wave(tmp_path / "out.txt", time, np.floor(time / 25e-9) * 2e-3)
    result = cli("samples", tmp_path / "out.txt", "--t0", 24.9e-9, "--period", 25e-9, "--count", 8, "settle",
                 "--start", 0, "--band", 1e-3)
    assert result.returncode == 2 and "not settled" in result.stderr


# feedthrough

def test_feedthrough_removes_offset_and_ramp(tmp_path):
    time = np.linspace(0, 1e-6, 20001)
    frequency = 19.0625e6
    wave = 0.012 + 25e3 * time + 0.4e-3 * np.sin(2 * np.pi * frequency * time + 1.0)
    write_wave(tmp_path / "ft.txt", time, wave)
    result = cli("feedthrough", tmp_path / "ft.txt", "--freq", frequency, "--amplitude", 0.4, "--start", 0.1e-6)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["feedthrough_db"] == pytest.approx(-60, abs=0.05)
    assert figures(result.stdout)["ramp_mv_per_us"] == pytest.approx(25, rel=1e-3)


def test_feedthrough_window_outside_record(tmp_path):
    time = np.linspace(0, 0.1e-6, 101)
    write_wave(tmp_path / "ft.txt", time, 0 * time)
    assert cli("feedthrough", tmp_path / "ft.txt", "--freq", 19.0625e6, "--amplitude", 0.4, "--start", 0.5e-6).returncode == 2


# straight-line fit

def test_line_fit_error():
    x = np.linspace(-0.4, 0.4, 9)
    y = 2e-3 + 4e-3 * x
    y[6] += 0.45e-3
    error, slope, _ = linefit.line_error(x, y)
    assert error == pytest.approx(0.45e-3 * (1 - 1 / 9 - (x[6] ** 2) / np.sum(x ** 2)), rel=1e-6)
    assert slope > 0


def test_line_fit_case_file():
    result = cli("linefit", CASES / "steps_curved.txt", "--name", "step_fit_mv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["step_fit_mv"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("text", ["", "0.1 0.2\n", "0.1 x\n0.2 0.3\n0.3 0.3\n", "0.1 0.2\n0.2 nan\n0.3 0.1\n"])
def test_garbled_inputs_fail(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    assert cli("linefit", tmp_path / "bad.txt").returncode == 2


def test_missing_input_fails(tmp_path):
    for module, extra in (("linefit", []), ("feedthrough", ["--freq", 1e6, "--amplitude", 1]),
                          ("samples", ["--t0", 0, "--period", 1e-9, "--count", 8, "sfdr", "--bin", 3])):
        assert cli(module, tmp_path / "absent.txt", *extra).returncode == 2
    with pytest.raises(MeasureError):
        columns(tmp_path / "absent.txt")


# stress

def stress_case(tmp_path, first, second):
    """Two cells whose devices see unequal peaks; first and second set which one is worse."""
    deck = tmp_path / "case.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text())
    names = ["time", "v(vdd)", "v(x1.a)", "v(x2.a)", "v(in)", "v(nb)"]
    rows = [[t, 1.2, 0, 0, 0, 0] for t in (0, 1e-9, 2e-9)]
    rows[1] = [1e-9, 1.2, first, second, 0.0, 0.0]
    write_raw(tmp_path / "case.raw", names, rows)
    return stress.scan(tmp_path / "case.raw", deck, 1.32, 0.3)


@pytest.mark.parametrize("first, second, device", [(1.40, 1.35, "x1.xmn"), (1.35, 1.40, "x2.xmn")])
def test_stress_names_the_worst_device_either_way(tmp_path, first, second, device):
    (peak, name, pair), listed = stress_case(tmp_path, first, second)
    assert name == device and pair == "gd"
    assert peak == pytest.approx(1.40)
    # each leg's nmos gate-drain and drain-source and its pmos gate-drain pass 1.32 V
    assert sorted((one[0], one[1]) for one in listed) == [
        (leg + device, pair) for leg in ("x1.", "x2.") for device, pair in (("xmn", "ds"), ("xmn", "gd"), ("xmp", "gd"))]


def test_stress_excursion_duration():
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    volts = np.array([1.30, 1.34, 1.34, 1.30])
    (start, duration, peak), = stress.excursions(time, volts, 1.32)
    assert start == pytest.approx(0.5e-9) and duration == pytest.approx(2e-9) and peak == pytest.approx(1.34)
    assert stress.excursions(time, -volts, 1.32)[0][1] == pytest.approx(2e-9)


def test_stress_gate_bulk_counts_only_when_off(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text())
    names = ["time", "v(vdd)", "v(x1.a)", "v(x2.a)", "v(in)", "v(nb)"]
    # xmb on, 1.5 V from gate to bulk: not counted, so the worst is a pmos drain-source at 1.2 V
    write_raw(tmp_path / "on.raw", names, [[0, 1.2, 0, 0, 1.0, -0.5], [1e-9, 1.2, 0, 0, 1.0, -0.5]])
    (peak, name, pair), _ = stress.scan(tmp_path / "on.raw", deck, 1.32, 0.3)
    assert peak == pytest.approx(1.2) and pair == "ds"
    # xmb off, 1.4 V from gate to bulk: counted
    write_raw(tmp_path / "off.raw", names, [[0, 1.2, 0, 0, 0.0, -1.4], [1e-9, 1.2, 0, 0, 0.0, -1.4]])
    (peak, name, pair), listed = stress.scan(tmp_path / "off.raw", deck, 1.32, 0.3)
    assert (name, pair) == ("xmb", "gb") and peak == pytest.approx(1.4) and len(listed) == 1


def test_stress_missing_node_fails(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text())
    write_raw(tmp_path / "short.raw", ["time", "v(vdd)"], [[0, 1.2], [1e-9, 1.2]])
    with pytest.raises(MeasureError):
        stress.scan(tmp_path / "short.raw", deck, 1.32, 0.3)
    (tmp_path / "cut.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(MeasureError):
        stress.read_raw(tmp_path / "cut.raw")


def write_run(folder, run_log, post_log=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_tables_reads_corners_and_samples(tmp_path):
    from measure.tables import read_runs, table
    write_run(tmp_path / "bias_pdown" / "fast", "idd_na              =  2.37e+01\nph1_tr = 6.2e-11 targ= 7.5e-08\n")
    write_run(tmp_path / "dynamic" / "slow", "power_mw = 0.5\n", "sfdr_dbc = 63.0\n")
    write_run(tmp_path / "dynamic" / "slow_sample_1", "power_mw = 0.51\n", "sfdr_dbc = 61.2\n")
    write_run(tmp_path / "dynamic" / "slow_sample_2", "power_mw = 0.49\n", "sfdr_dbc = 62.0\n")
    runs = read_runs(tmp_path, "bias_pdown")
    assert runs["fast"][0]["ph1_tr"] == 6.2e-11
    assert "| fast | 1 | 23.7 |" in table(runs, "bias_pdown", ["idd_na"], ["fast"])
    runs = read_runs(tmp_path, "dynamic")
    assert "| slow | 3 | 61.2 to 63 | 0.49 to 0.51 |" in table(runs, "dynamic", ["sfdr_dbc", "power_mw"], ["slow"])


def test_tables_missing_run_or_figure_fails(tmp_path):
    from measure.tables import read_runs, table
    write_run(tmp_path / "bias_pdown" / "fast", "idd_na = 23.7\n")
    write_run(tmp_path / "bias_pdown" / "fast_sample_1", "vbp_level = 1.2\n")
    runs = read_runs(tmp_path, "bias_pdown")
    with pytest.raises(MeasureError):
        table(runs, "bias_pdown", ["idd_na"], ["fast", "slow"])
    with pytest.raises(MeasureError):
        table(runs, "bias_pdown", ["idd_na"], ["fast"])
    with pytest.raises(MeasureError):
        read_runs(tmp_path, "dynamic")
    (tmp_path / "empty" / "typical").mkdir(parents=True)
    with pytest.raises(MeasureError):
        read_runs(tmp_path, "empty")
