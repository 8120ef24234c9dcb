import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import stress
from measure.data import MeasureError
from rawcase import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAMES = ["time", "v(vdd)", "v(x1.a)", "v(x2.a)", "v(in)", "v(nb)"]


def two_legs(tmp_path, first, second):
    """The case deck with leg x1 pulled to first and leg x2 to second at 1 ns."""
    deck = tmp_path / "case.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text())
    rows = [[t, 1.2, 0, 0, 0, 0] for t in (0, 1e-9, 2e-9)]
    rows[1] = [1e-9, 1.2, first, second, 0.0, 0.0]
    return write_raw(tmp_path / "case.raw", NAMES, rows), deck


def run(*args):
    result = subprocess.run([sys.executable, "-m", "measure.stress", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}
    return result.returncode, figures, result


def test_each_block_gets_its_own_worst(tmp_path):
    raw, deck = two_legs(tmp_path, 1.40, 1.35)
    worst = stress.block_worst(stress.device_peaks(raw, deck, 1.32, 0.3), {"one": "x1", "two": "x2"})
    assert worst["one"][0] == pytest.approx(1.40) and worst["one"][1].startswith("x1.")
    assert worst["two"][0] == pytest.approx(1.35) and worst["two"][1].startswith("x2.")


def test_block_over_two_instances_takes_the_worse_in_either_order(tmp_path):
    for first, second in ((1.40, 1.35), (1.35, 1.40)):
        raw, deck = two_legs(tmp_path, first, second)
        worst = stress.block_worst(stress.device_peaks(raw, deck, 1.32, 0.3), {"pair": "x1,x2", "one": "x1"})
        assert worst["pair"][0] == pytest.approx(1.40)
        assert worst["one"][0] == pytest.approx(first)


def test_block_path_is_a_whole_instance_name(tmp_path):
    # x1 must not take in the devices of a sibling called x10
    deck = tmp_path / "case.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text().replace("x2 vdd in leg", "x10 vdd in leg"))
    raw = write_raw(tmp_path / "case.raw", ["time", "v(vdd)", "v(x1.a)", "v(x10.a)", "v(in)", "v(nb)"],
                    [[0, 1.2, 0, 0, 0, 0], [1e-9, 1.2, 0.1, 1.45, 0, 0]])
    worst = stress.block_worst(stress.device_peaks(raw, deck, 1.32, 0.3), {"one": "x1"})
    assert worst["one"][0] == pytest.approx(1.2)


def test_command_prints_every_block_beside_the_whole(tmp_path):
    raw, deck = two_legs(tmp_path, 1.35, 1.40)
    code, figures, _ = run(raw, deck, "--block", "one=x1", "--block", "two=x2")
    assert code == 0
    assert figures["vmax_one_v"] == pytest.approx(1.35, abs=1e-5)
    assert figures["vmax_two_v"] == pytest.approx(1.40, abs=1e-5)
    assert figures["vmax_v"] == pytest.approx(1.40, abs=1e-5)
    assert figures["excursions"] == 6


def test_default_blocks_are_the_macro_instances():
    assert stress.MACRO_BLOCKS == {"core": "xdut.xanalog.xcore",
                                   "follower": "xdut.xanalog.xfollower_p,xdut.xanalog.xfollower_n",
                                   "bias": "xdut.xanalog.xbias", "clkgen": "xdut.xanalog.xclk", "seq": "xdut.xseq"}


def test_block_without_devices_fails(tmp_path):
    raw, deck = two_legs(tmp_path, 1.35, 1.40)
    with pytest.raises(MeasureError):
        stress.block_worst(stress.device_peaks(raw, deck, 1.32, 0.3), {"one": "x1", "empty": "x9"})
    code, figures, result = run(raw, deck, "--block", "one=x1", "--block", "empty=x9")
    assert code == 2 and "vmax_v" not in figures and "x9" in result.stderr


def test_default_blocks_fail_on_a_deck_without_them(tmp_path):
    raw, deck = two_legs(tmp_path, 1.35, 1.40)
    code, figures, _ = run(raw, deck)
    assert code == 2 and not figures


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_non_finite_voltage_fails(tmp_path, value):
    raw, deck = two_legs(tmp_path, value, 1.0)
    with pytest.raises(MeasureError):
        stress.device_peaks(raw, deck, 1.32, 0.3)
    code, figures, _ = run(raw, deck, "--block", "one=x1", "--block", "two=x2")
    assert code == 2 and not figures


@pytest.mark.parametrize("text", ["one", "=x1", "one=", "two words=x1"])
def test_malformed_block_option_is_refused(tmp_path, text):
    raw, deck = two_legs(tmp_path, 1.0, 1.0)
    code, figures, _ = run(raw, deck, "--block", text)
    assert code != 0 and not figures


def test_too_few_points_after_the_start_fail(tmp_path):
    raw, deck = two_legs(tmp_path, 1.0, 1.0)
    with pytest.raises(MeasureError):
        stress.device_peaks(raw, deck, 1.32, 0.3, after=1.5e-9)


def test_save_cards_name_every_terminal_node_once(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text())
    lines = stress.save_lines(deck, width=30)
    assert lines[0].startswith(".save ") and all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line) <= 30 for line in lines)
    saved = " ".join(lines).replace(".save", "").replace("+", "").split()
    assert saved == ["v(in)", "v(nb)", "v(vdd)", "v(x1.a)", "v(x2.a)"]


def test_save_cards_from_the_command(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text())
    result = subprocess.run([sys.executable, "-m", "measure.stress", "--save-for", str(deck)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.startswith(".save v(in)")


def test_command_without_inputs_fails():
    code, figures, _ = run()
    assert code != 0 and not figures


def test_repeated_excursions_print_once_with_the_worst(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text((CASES / "stress_deck.sp").read_text())
    rows = [[t * 1e-9, 1.2, a, 0.0, 0.0, 0.0] for t, a in ((0, 0), (1, 1.36), (2, 0), (3, 1.40), (4, 0))]
    raw = write_raw(tmp_path / "case.raw", NAMES, rows)
    code, figures, result = run(raw, deck, "--block", "one=x1", "--block", "two=x2")
    lines = [line for line in result.stdout.splitlines() if line.startswith("excursion x1.xmn vds ")]
    assert code == 0 and len(lines) == 1
    assert "peak 1.4000 V" in lines[0] and lines[0].endswith("and 1 more")
    start = float(lines[0].split(" from ")[1].split()[0])
    assert 2.0 < start < 3.0
    assert figures["excursions"] == 2 * sum(line.startswith("excursion ") for line in result.stdout.splitlines())
