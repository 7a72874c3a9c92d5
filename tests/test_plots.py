"""Tests of the datasheet plot generator (docs/plots/make_plots.py): its readers' known answers,
missing and garbled inputs (each an error naming the file), and one small PNG drawn end to end."""
import importlib.util
import json
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_plots", ROOT / "docs" / "plots" / "make_plots.py")
mp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mp)


def run(root, bench, corner, log="", files=None, cells="* The cells of bench x\n"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(cells)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    return folder


def island_log(step_mv=35.7):
    return "".join(f"visl_code_mv_{k} = {950 + k * step_mv}\n" for k in range(8))


def test_figures_known_answer(tmp_path):
    f = run(tmp_path, "island", "tt", "noise line\nvisl0_mv = 961.745\nps   =  3.9e+01 at=  1e+05\nx = nan\n")
    figs = mp.read_figures(f)
    assert figs["visl0_mv"] == pytest.approx(961.745)
    assert "ps" not in figs  # a measure's line with "at=" is not a figure


def test_island_curve_in_volts(tmp_path):
    f = run(tmp_path, "island", "tt", island_log())
    v = mp.island_curve(f)
    assert v[0] == pytest.approx(0.95) and v[7] == pytest.approx(0.95 + 7 * 0.0357)


def test_island_code_missing(tmp_path):
    f = run(tmp_path, "island", "tt", island_log().replace("visl_code_mv_5", "visl_cod_mv_5"))
    with pytest.raises(mp.PlotError, match="visl_code_mv_5"):
        mp.island_curve(f)


def test_figure_printed_twice(tmp_path):
    f = run(tmp_path, "island", "tt", "a = 1\na = 2\n")
    with pytest.raises(mp.PlotError, match="printed twice"):
        mp.read_figures(f)


def test_missing_run_log_names_it(tmp_path):
    f = run(tmp_path, "island", "tt")
    (f / "run.log").unlink()
    with pytest.raises(mp.PlotError, match=str(f / "run.log")):
        mp.read_figures(f)


def test_run_folder_missing_and_twice(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    run(a, "psrr", "tt")
    with pytest.raises(mp.PlotError, match="no run folder"):
        mp.run_folder([a, b], "psrr", "ss")
    run(b, "psrr", "tt")
    with pytest.raises(mp.PlotError, match="two run folders"):
        mp.run_folder([a, b], "psrr", "tt")


def test_curve_known_answer_and_garbled(tmp_path):
    good = " frequency rej\n 1e3 40.5\n 1e5 39.1\n"
    f = run(tmp_path, "psrr", "tt", files={"psrr_0l.dat": good, "psrr_0h.dat": good.replace("39.1", "3x.1"),
                                           "psrr_7l.dat": " frequency rej\n 1e3 40\n"})
    d = mp.read_curve(f / "psrr_0l.dat", ("frequency", "rej"))
    assert d["frequency"] == [1e3, 1e5] and d["rej"] == [40.5, 39.1]
    with pytest.raises(mp.PlotError, match="not a number"):
        mp.read_curve(f / "psrr_0h.dat", ("frequency", "rej"))
    with pytest.raises(mp.PlotError, match="fewer than two rows"):
        mp.read_curve(f / "psrr_7l.dat", ("frequency", "rej"))
    with pytest.raises(mp.PlotError, match="no column tdb"):
        mp.read_curve(f / "psrr_0l.dat", ("frequency", "tdb"))
    with pytest.raises(mp.PlotError, match="psrr_7h.dat: not found"):
        mp.read_curve(f / "psrr_7h.dat", ("frequency", "rej"))


def test_label(tmp_path):
    s = run(tmp_path, "island", "tt")
    e = run(tmp_path, "psrr", "tt", cells="* The cells of bench psrr\n* ridge_array16, extracted by Magic\n")
    # the array's schematic speaks of its extracted netlist in a comment: still the schematic
    a = run(tmp_path, "loop", "tt", cells="* ridge_array16\n* layout/ridge_array16.py: the wire loads are those of the extracted netlist\n")
    assert mp.label(s) == "schematic" and mp.label(e) == "extracted" and mp.label(a) == "schematic"


def test_entropy_json_missing_and_garbled(tmp_path):
    f = run(tmp_path, "entropy", "tt")
    with pytest.raises(mp.PlotError, match=str(f / "entropy.json")):
        mp.read_entropy_json([tmp_path], "tt")
    (f / "entropy.json").write_text("{not json")
    with pytest.raises(mp.PlotError, match="not JSON"):
        mp.read_entropy_json([tmp_path], "tt")
    assert mp.main([str(tmp_path), "--corners", "tt", "--only", "entropy", "--out", str(tmp_path / "png")]) == 1


def test_island_png_drawn(tmp_path):
    run(tmp_path, "island", "tt", island_log())
    out = tmp_path / "png"
    assert mp.main([str(tmp_path), "--corners", "tt", "--only", "island", "--out", str(out)]) == 0
    png = (out / "island_code.png").read_bytes()
    width, height = struct.unpack(">II", png[16:24])
    assert (width, height) == (600, 400)
    assert b"make_plots.py" in png and str(tmp_path).encode() in png  # the caption names generator and runs


def test_missing_corner_fails(tmp_path):
    run(tmp_path, "island", "tt", island_log())
    assert mp.main([str(tmp_path), "--only", "island", "--out", str(tmp_path / "png")]) == 1
    assert not (tmp_path / "png" / "island_code.png").exists()


def entropy_json(h6=0.993, tau0=60.0):
    return json.dumps({"corner": "tt", "sample": 1, "label": "model", "temps": [-20.0, 25.0, 85.0],
                       "figures": {"hmin_95": h6},
                       "die_figure": [h6 - 0.001] * 5 + [h6] * 95,
                       "tau_ps": [[tau0 - 3 * k for k in range(8)]] * 3})


def test_tau_and_entropy_png_drawn(tmp_path):
    for n in (1, 2):
        run(tmp_path, "entropy", f"tt_sample_{n}", files={"entropy.json": entropy_json()})
    out = tmp_path / "png"
    for plot, name in ((mp.plot_tau, "tau_code.png"), (mp.plot_entropy, "entropy_dies.png")):
        path = plot([tmp_path], ["tt"], out)
        assert path.name == name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_entropy_json_without_its_figures_fails(tmp_path):
    for n in (1, 2):
        run(tmp_path, "entropy", f"tt_sample_{n}", files={"entropy.json": json.dumps({"temps": []})})
    with pytest.raises(mp.PlotError, match="die_figure|tau_ps"):
        mp.plot_entropy([tmp_path], ["tt"], tmp_path / "png")
