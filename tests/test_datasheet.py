import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402

CONFIG = """
[[spec]]
name = "power"
figure = "dynamic.power_mw"
max = 1.6
unit = "mW"
about = "average supply power"

[[spec]]
name = "sfdr"
figure = "dynamic.sfdr_dbc"
min = 60
unit = "dBc"

[[spec]]
name = "model_sfdr_4096"
figure = "model.sfdr4096_dbc"
min = 60
unit = "dBc"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| average supply power | at most 1.6 | 0.9 | mW | fast | 0.3 | 0.9 | met on the schematic |
| sfdr | at least 60 | 59 | dBc | slow | 59 | 70 | not met |
"""


def case(tmp_path, values):
    config = tmp_path / "case.toml"
    config.write_text(CONFIG)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (spec / "table.md").write_text(TABLE)
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")
    return config, spec, sheet


def run(sheet, *pairs):
    return subprocess.run([sys.executable, str(Path(datasheet.__file__)), str(sheet), *pairs],
                          capture_output=True, text=True)


def rows(sheet):
    return {line.split("|")[1].strip(): [field.strip() for field in line.split("|")[1:-1]]
            for line in sheet.read_text().splitlines() if line.startswith("| ") and "---" not in line}


@pytest.mark.parametrize("order", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_sample_under_a_max_is_the_largest(tmp_path, order):
    values = "".join(f"power,typical sample {k + 1},{value},mW,schematic\n" for k, value in enumerate(order))
    config, spec, sheet = case(tmp_path, values + "sfdr,slow,59,dBc,schematic\n")
    assert run(sheet, f"{config}={spec}").returncode == 0
    table = rows(sheet)
    assert table["power"][3] == "0.9"
    assert table["power"][7] == "met on the schematic"
    assert table["power"][6] == "drawn cells extracted"


@pytest.mark.parametrize("order", [(70, 59), (59, 70)])
def test_worst_sample_under_a_min_is_the_smallest(tmp_path, order):
    values = "".join(f"sfdr,slow sample {k + 1},{value},dBc,schematic\n" for k, value in enumerate(order))
    config, spec, sheet = case(tmp_path, values)
    assert run(sheet, f"{config}={spec}").returncode == 0
    table = rows(sheet)
    assert table["sfdr"][4] == "59"
    assert table["sfdr"][7] == "not met"
    assert table["sfdr"][3] == ""


def test_model_rows_are_marked_model_and_text_outside_markers_is_kept(tmp_path):
    config, spec, sheet = case(tmp_path, "model_sfdr_4096,fast,71.5,dBc,schematic\n")
    assert run(sheet, f"{config}={spec}").returncode == 0
    table = rows(sheet)
    assert table["model_sfdr_4096"][6] == "model"
    assert table["model_sfdr_4096"][7] == "not run"
    text = sheet.read_text()
    assert text.startswith("intro\n") and text.endswith("tail\n") and "\nold\n" not in text
    assert f"`signoff run {config}`" in text


def test_missing_or_garbled_input_fails(tmp_path):
    config, spec, sheet = case(tmp_path, "power,typical,lots,mW,schematic\n")
    assert run(sheet, f"{config}={spec}").returncode != 0
    (spec / "values.csv").unlink()
    assert run(sheet, f"{config}={spec}").returncode != 0
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    sheet.write_text("no markers\n")
    assert run(sheet, f"{config}={spec}").returncode != 0


def test_rows_of_the_macro_configuration_are_marked_whole_macro(tmp_path):
    config, spec, sheet = case(tmp_path, "power,typical,0.5,mW,layout\n")
    macro = tmp_path / "macro.toml"
    macro.write_text(config.read_text())
    assert run(sheet, f"{macro}={spec}").returncode == 0
    assert rows(sheet)["power"][6] == "whole macro extracted"
