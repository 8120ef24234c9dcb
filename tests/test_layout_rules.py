import atexit
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

# the kit's PCells, so N+ is drawn the way the core draws it (Activ with no pSD and no well)
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
# the kit's PCell library writes and deletes fixed file names in the temporary folder while
# it loads, so two runs at once collide there: this process gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="bh_rules_test_kit_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, PSD = (1, 0), (14, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def draw(path, pcells=(), boxes=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, params, x, y in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    for layer, (x0, y0, x1, y1) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def tie(x=0.0, y=0.0):
    return ("ptap1", {"w": "1u", "l": "1u"}, x, y)


def strip(y, x=0.0):
    # a 10 um finger whose Activ runs from y to y + 10 um
    return ("nmos", {"w": "10u", "l": "0.13u", "ng": "1"}, x, y)


def wide_pair(layer, width, gap, run, x=40.0):
    return [(layer, (x, 0, x + run, width)), (layer, (x, width + gap, x + run, 2 * width + gap))]


def rules(path):
    result = subprocess.run([sys.executable, "-m", "layout.rules", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def line_of(text, name):
    return next(line for line in text.splitlines() if name in line)


def test_drawn_case_passes(tmp_path):
    # strip from 9.9 to 19.9 um above the tie's top edge, a PMOS in its own well farther out
    pcells = [tie(), strip(10.9), ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}, 0.0, 30.0)]
    code, text = rules(draw(tmp_path / "clean.gds", pcells, wide_pair(METAL2, 0.5, 0.24, 2.0)))
    assert code == 0, text
    assert line_of(text, "LU.b").startswith("PASS")
    assert "farthest N+ 19.90" in text
    assert line_of(text, "wide-metal").startswith("PASS")


def test_strip_straddling_reach_fails(tmp_path):
    code, text = rules(draw(tmp_path / "far.gds", [tie(), strip(11.1)]))
    assert code == 1, text
    assert line_of(text, "LU.b").startswith("FAIL  LU.b latch-up reach  1 violations")
    assert "farthest N+ 20.10" in text
    assert line_of(text, "wide-metal").startswith("PASS")


def test_nplus_under_psd_is_not_counted(tmp_path):
    boxes = [(PSD, (99.5, 30.0, 101.5, 41.0))]
    code, text = rules(draw(tmp_path / "psd.gds", [tie(), strip(10.9), strip(30.5, x=100.0)], boxes))
    assert code == 0, text
    assert "farthest N+ 19.90" in text


def test_uncontacted_tie_does_not_count(tmp_path):
    boxes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))]
    code, text = rules(draw(tmp_path / "open.gds", [strip(3.0)], boxes))
    assert code == 1, text
    assert "no substrate tie" in text


def test_layout_without_ties_fails(tmp_path):
    code, text = rules(draw(tmp_path / "untied.gds", [strip(0.0)]))
    assert code == 1, text
    assert line_of(text, "LU.b").startswith("FAIL")


@pytest.mark.parametrize("layer, name", [
    (METAL2, "Metal2"), (METAL3, "Metal3"), (METAL4, "Metal4"), (METAL5, "Metal5"),
])
def test_wide_line_10nm_too_close_fails(tmp_path, layer, name):
    code, text = rules(draw(tmp_path / "close.gds", [tie(), strip(3.0)], wide_pair(layer, 0.5, 0.23, 2.0)))
    assert code == 1, text
    assert line_of(text, "wide-metal").startswith("FAIL  wide-metal spacing   1 violations")
    assert "closest 0.230 um on %s" % name in text
    assert line_of(text, "LU.b").startswith("PASS")


@pytest.mark.parametrize("width, gap, run", [
    (0.39, 0.22, 2.0),   # not wider than 0.39 um
    (0.5, 0.23, 1.0),    # run not above 1 um
    (0.2, 0.21, 20.0),   # minimum lines at minimum space
])
def test_metal2_outside_the_wide_rule_passes(tmp_path, width, gap, run):
    code, text = rules(draw(tmp_path / "narrow.gds", [tie(), strip(3.0)], wide_pair(METAL2, width, gap, run)))
    assert code == 0, text


@pytest.mark.parametrize("layer, width, gap, run, fails", [
    (METAL1, 0.31, 0.21, 1.5, True),
    (METAL1, 0.31, 0.22, 1.5, False),
    (METAL1, 0.3, 0.18, 1.5, False),
    (METAL2, 10.5, 0.59, 12.0, True),
    (METAL2, 10.5, 0.6, 12.0, False),
    (METAL2, 10.5, 0.3, 9.5, False),
    (TOPMETAL2, 6.0, 4.99, 60.0, True),
    (TOPMETAL2, 6.0, 5.0, 60.0, False),
    (TOPMETAL2, 6.0, 4.0, 49.0, False),
])
def test_each_wide_rule(tmp_path, layer, width, gap, run, fails):
    code, text = rules(draw(tmp_path / "rule.gds", [tie(), strip(3.0)], wide_pair(layer, width, gap, run)))
    assert code == (1 if fails else 0), text


def test_missing_gds_fails(tmp_path):
    code, text = rules(tmp_path / "absent.gds")
    assert code != 0
    assert "no layout" in text


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    code, text = rules(path)
    assert code != 0
    assert "cannot read" in text
