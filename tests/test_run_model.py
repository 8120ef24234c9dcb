import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TERMS = ROOT / "tests" / "cases" / "seq_model_terms.txt"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


def run_model(*arguments):
    return subprocess.run(["bash", str(ROOT / "hdl" / "run_model.sh"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def quiet_terms(folder):
    path = folder / "quiet.txt"
    path.write_text(TERMS.read_text().replace("noise 1", "noise 0"))
    return path


def test_bottom_plate_with_the_same_set_repeats_the_first_mode(tmp_path):
    first = run_model("icarus", TERMS, 128, 61, tmp_path / "first.txt")
    bottom = run_model("--bottom-plate", TERMS, "icarus", TERMS, 128, 61, tmp_path / "bottom.txt")
    assert first.returncode == 0, first.stderr
    assert bottom.returncode == 0, bottom.stderr
    assert (tmp_path / "first.txt").read_text() == (tmp_path / "bottom.txt").read_text()


def test_bottom_plate_uses_its_own_set(tmp_path):
    quiet = quiet_terms(tmp_path)
    first = run_model("icarus", quiet, 128, 61, tmp_path / "first.txt")
    bottom = run_model("--bottom-plate", TERMS, "icarus", quiet, 128, 61, tmp_path / "bottom.txt")
    assert first.returncode == 0, first.stderr
    assert bottom.returncode == 0, bottom.stderr
    assert (tmp_path / "first.txt").read_text() != (tmp_path / "bottom.txt").read_text()


def test_missing_bottom_plate_set_fails(tmp_path):
    result = run_model("--bottom-plate", tmp_path / "none.txt", "icarus", TERMS, 128, 61, tmp_path / "out.txt")
    assert result.returncode != 0
    assert "no parameter file" in result.stderr


def test_bottom_plate_option_without_a_file_fails():
    result = run_model("--bottom-plate")
    assert result.returncode == 2
    assert "usage" in result.stderr
