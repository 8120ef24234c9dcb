import subprocess
import sys
from pathlib import Path

import pytest

from layout import reduce

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/fingers_extracted.spice"


def devices(lines):
    return {found[0]: found for found in map(reduce.device, lines) if found}


def test_parallel_fingers_become_one_device_with_their_sums():
    lines, count = reduce.reduce(CASE.read_text().splitlines())
    found = devices(lines)
    assert count == 3 and sorted(found) == ["X0", "X3", "X5"]
    name, nets, model, params = found["X0"]
    assert nets == ["out", "in", "vss", "vss"] and model == "sg13_lv_nmos"
    assert params["ng"] == "3" and params["w"] == "6u" and params["l"] == "0.13u"

    # the flipped finger X1 brings its source side (0.38p, 2.38u) to the drain
    assert float(params["ad"]) == pytest.approx((0.38 + 0.38 + 0.38) * 1e-12)
    assert float(params["as"]) == pytest.approx((0.68 + 0.68 + 0.38) * 1e-12)
    assert float(params["pd"]) == pytest.approx((2.38 + 2.38 + 2.38) * 1e-6)
    assert float(params["ps"]) == pytest.approx((4.68 + 4.68 + 2.38) * 1e-6)


def test_a_flipped_first_finger_turns_the_device_round():
    lines = CASE.read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith("X1 "))
    lines.insert(1, lines.pop(first))
    name, nets, _, params = devices(reduce.reduce(lines)[0])["X1"]
    assert nets == ["vss", "in", "out", "vss"]
    assert float(params["ad"]) == pytest.approx((0.68 + 0.68 + 0.38) * 1e-12)
    assert float(params["as"]) == pytest.approx((0.38 + 0.38 + 0.38) * 1e-12)
    assert float(params["pd"]) == pytest.approx((4.68 + 4.68 + 2.38) * 1e-6)


def test_other_lengths_and_shorted_dummies():
    lines, _ = reduce.reduce(CASE.read_text().splitlines())
    found = devices(lines)
    assert found["X3"][3]["l"] == "0.3u" and found["X3"][3]["ng"] == "1"
    assert "X4" not in found
    assert "X6 out vss cap_cmim l=5u w=5u" in lines and "Cw0 in out 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


@pytest.mark.parametrize("text", ["* nothing\n", "X0 a b c d sg13_lv_nmos w=2u l=0.13u\n.ends x\n",
                                  "X0 a b c d sg13_lv_nmos w=2u l=0.13u ng=2 as=1p ad=1p ps=1u pd=1u\n.ends x\n",
                                  "X0 a b c d sg13_lv_nmos w=2q l=0.13u as=1p ad=1p ps=1u pd=1u\n.ends x\n",
                                  "X0 a b c d sg13_lv_nmos w=2u l=0.13u as=1p ad=1p ps=1u pd=1u\n"])
def test_garbled_input_fails(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "layout.reduce", str(path), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "layout.reduce" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "layout.reduce", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_merged_devices_take_the_schematic_names_that_match_alone():
    schematic = ["XMsw out in vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1",
                 "XMlong out vss vss vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1",
                 "XMup1 out vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
                 "XMup2 vdd vdd out vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1"]
    names = reduce.schematic_names(schematic)
    lines, _ = reduce.reduce(CASE.read_text().splitlines(), names)
    found = devices(lines)
    assert sorted(found) == ["X5", "XMlong", "XMsw"]
