"""Tests of ridge.ihp_rules (LU.b and the space beside wide lines) on small layouts described in
tests/cases/ihp_rules/*.json: each case lists rectangles per layer, the exit status wanted (0 met,
1 broken) and figures with their known answers. The test draws each case into a GDS file in a
temporary folder and runs the measurement on it."""
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from ridge import ihp_rules

CASES = Path(__file__).parent / "cases" / "ihp_rules"
LAYERS = {"Activ": ihp_rules.ACTIV, "Cont": ihp_rules.CONT, "pSD": ihp_rules.PSD, "NWell": ihp_rules.NWELL,
          **ihp_rules.METALS}


def draw(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for shape in case["shapes"]:
        top.shapes(layout.layer(*LAYERS[shape["layer"]])).insert(db.DBox(*shape["box"]))
    layout.write(str(path))
    return path


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)", text, re.M))


@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("*.json")))
def test_case(name, tmp_path, capsys):
    case = json.loads((CASES / f"{name}.json").read_text())
    status = ihp_rules.main([str(draw(case, tmp_path / f"{name}.gds"))])
    printed = figures(capsys.readouterr().out)
    assert status == case["exit"], printed
    for key, wanted in case["figures"].items():
        if wanted == "none":
            assert printed[key] == "none"
        else:
            assert float(printed[key]) == pytest.approx(wanted, abs=0.002), key


def test_every_rule_has_a_case_that_meets_and_one_that_breaks():
    cases = [json.loads(path.read_text()) for path in CASES.glob("*.json")]
    for figure in ("lu_b_worst_um", "space_metal1_w0p3_um", "space_metal3_w10_um", "space_topmetal2_w5_um"):
        assert {case["exit"] for case in cases if figure in case["figures"]} == {0, 1}, figure


def test_missing_file_fails(tmp_path, capsys):
    assert ihp_rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert ihp_rules.main([str(CASES / "garbled_layout.txt")]) == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_empty_layout_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    assert ihp_rules.main([str(tmp_path / "empty.gds")]) == 2
