"""Tests of layout/ridge_array16.py, the gdstk drawing of the latch array: the script is run into a
temporary folder (at the default sizes and with --set), and the GDS it writes is read back with
KLayout and checked for its cells, layers, ports, unit pitch, the mirror symmetry of the two NANDs
of a latch and the equal lengths of its two cross routes."""
import runpy
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "ridge_array16.py"
LAYERS = {(1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (10, 0), (14, 0), (19, 0), (31, 0)}
ACTIV, GATPOLY, CONT, METAL1, METAL2, M1_LABEL = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (8, 25)
UNITS = 16


def draw(folder, *sets):
    out = folder / "ridge_array16.gds"
    args = [sys.executable, str(SCRIPT), "--out", str(out)]
    for item in sets:
        args += ["--set", item]
    run = subprocess.run(args, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


def flat(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    return region


def um(layout, value):
    return round(value * layout.dbu, 3)


@pytest.fixture(scope="module")
def default(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("default"))


def units(layout):
    top = layout.cell("ridge_array16")
    unit = layout.cell("ridge_unit").cell_index()
    xs = sorted(inst.trans.disp.x for inst in top.each_inst() if inst.cell_index == unit)
    assert all(inst.trans.disp.y == 0 and inst.trans.rot == 0 and not inst.trans.is_mirror()
               for inst in top.each_inst())
    return xs


def test_cells_and_layers(default):
    assert [cell.name for cell in default.top_cells()] == ["ridge_array16"]
    assert {cell.name for cell in default.each_cell()} == {"ridge_array16", "ridge_unit", "ridge_unit_half"}
    assert {(info.layer, info.datatype) for info in default.layer_infos()} == LAYERS
    assert default.dbu == pytest.approx(0.001)


def test_unit_pitch_and_rails(default):
    xs = units(default)
    assert len(xs) == UNITS + 2                       # units 0-15 and an edge dummy at each end
    pitch = xs[1] - xs[0]
    assert all(b - a == pitch for a, b in zip(xs, xs[1:]))
    assert xs[0] == pitch // 2
    top = default.cell("ridge_array16")
    rails = [box for box in top.shapes(default.layer(*METAL1)).each() if box.bbox().width() > pitch]
    assert len(rails) == 2 and all(r.bbox().left == 0 and r.bbox().right == len(xs) * pitch for r in rails)


def test_ports(default):
    top = default.cell("ridge_array16")
    texts = [shape.text for shape in top.shapes(default.layer(*M1_LABEL)).each() if shape.is_text()]
    names = Counter(text.string for text in texts)
    wanted = {f"{p}{i}" for p in ("SN", "RN", "QX", "QO", "BX", "BO") for i in range(UNITS)} | {"VSS", "VISL"}
    assert set(names) == wanted and set(names.values()) == {1}
    for cell in default.each_cell():                  # labels only in the top cell, only on 8/25
        for li in default.layer_indexes():
            if (cell.name, (default.get_info(li).layer, default.get_info(li).datatype)) != ("ridge_array16", M1_LABEL):
                assert not any(shape.is_text() for shape in cell.shapes(li).each())
    metal1 = flat(default, top, METAL1)
    at = {text.string: (text.x, text.y) for text in texts}
    for name, (x, y) in at.items():                   # every port sits on Metal1
        assert metal1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, name
    xs = units(default)
    pitch = xs[1] - xs[0]
    for i in range(UNITS):
        xc = xs[i + 1]
        for a, b in (("SN", "RN"), ("QX", "BX"), ("QO", "BO")):   # NAND A's ports mirror NAND B's
            assert at[f"{a}{i}"][0] - xc == xc - at[f"{b}{i}"][0] and at[f"{a}{i}"][1] == at[f"{b}{i}"][1]
            if i:
                assert at[f"{a}{i}"][0] - at[f"{a}{i - 1}"][0] == pitch


def test_nands_are_mirror_images(default):
    unit = default.cell("ridge_unit")
    half = default.cell("ridge_unit_half").cell_index()
    trans = sorted(str(inst.trans) for inst in unit.each_inst() if inst.cell_index == half)
    assert trans == ["m90 0,0", "r0 0,0"]
    # on the drawn array: in unit 7, the devices, contacts, gates and Metal1 of the halves right of the
    # centre line are the left ones reflected (rails, ties, wells and the cross routes excluded)
    top = default.cell("ridge_array16")
    xs = units(default)
    xc, pitch = xs[8], xs[1] - xs[0]
    window = lambda x1, x2: db.Region(db.Box(x1, 600, x2, top.bbox().top - 800))
    for layer, depth in ((ACTIV, 0), (GATPOLY, 0), (CONT, 0), (METAL1, 2)):
        shapes = top.begin_shapes_rec(default.layer(*layer))
        shapes.min_depth = depth                      # 2: Metal1 of the halves only
        region = db.Region(shapes)
        region.merge()
        left = (region & window(xc - pitch // 2, xc)).moved(-xc, 0)
        right = (region & window(xc, xc + pitch // 2)).moved(-xc, 0)
        assert not left.is_empty()
        assert (left.transformed(db.Trans(db.Trans.M90)) ^ right).is_empty(), layer


def test_cross_routes_equal(default):
    unit = default.cell("ridge_unit")
    tracks = list(flat(default, unit, METAL2).each())
    assert len(tracks) == 2
    assert tracks[0].bbox().width() == tracks[1].bbox().width()
    assert tracks[0].bbox().height() == tracks[1].bbox().height()
    assert flat(default, unit, (19, 0)).count() == 4


def activ_heights(layout):
    half = layout.cell("ridge_unit_half")
    return Counter(um(layout, box.bbox().height()) for box in half.shapes(layout.layer(*ACTIV)).each())


def test_set_changes_the_drawn_width(default, tmp_path):
    # the script's own default (SIZES), so that the test follows a change of the latch's sizes
    sizes = runpy.run_path(str(SCRIPT), run_name="sizes")["SIZES"]
    new = 1.6
    assert new not in sizes.values()
    changed = draw(tmp_path, f"cross_n_w={new}")
    before, after = activ_heights(default), activ_heights(changed)
    assert before - after == Counter({sizes["cross_n_w"]: 1}) and after - before == Counter({new: 1})


def test_unknown_size_is_refused(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "x.gds"), "--set", "cross_w=1"],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "no size named 'cross_w'" in run.stderr
    assert not (tmp_path / "x.gds").exists()
