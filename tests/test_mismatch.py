"""Tests of ridge.mismatch on synthetic sweeps with known answers."""
import math
import subprocess
import sys

import pytest

from ridge import mismatch as mm


def write_sweep(root, skews, corner="tt", temp=25.0, samples=(1,), codes=range(8), lines=None):
    """One run folder a (sample, code): skews(sample, code, unit) gives the unit's skew in ps.
    lines(sample, code) may replace the run.log's text."""
    for s in samples:
        for k in codes:
            visl = 0.95 + k * 0.0357
            d = root / "spec" / "array_skew" / f"{corner}_brk_6e-11_temp_{temp:.1f}_visl_{visl:.4f}_sample_{s}"
            d.mkdir(parents=True)
            text = lines(s, k) if lines else "".join(
                f"skew_ps_{u} = {skews(s, k, u)}\n" for u in range(16))
            (d / "run.log").write_text("ngspice output before\n" + text + "max_skew_ps = 1\n")


def test_known_sigma_mean_and_correlation(tmp_path):
    # unit u of sample s: skew (u - 7.5) * scale(k) + offset(k); two samples alike
    write_sweep(tmp_path, lambda s, k, u: (u - 7.5) * (1 + k) + 0.25 * k, samples=(1, 2))
    fig = mm.summarise(mm.collect(tmp_path)[("tt", 25.0)])
    # 32 values, u - 7.5 for u = 0..15 twice: sample variance = 2 * 340 / 31
    base = math.sqrt(2 * 340 / 31)
    assert fig["units"] == 32
    assert fig["sigma_s_ps_c0"] == pytest.approx(base, rel=1e-9)
    assert fig["sigma_s_ps_c3"] == pytest.approx(4 * base, rel=1e-9)   # scale 1 + 3
    assert fig["mean_s_ps_c2"] == pytest.approx(0.5, abs=1e-12)
    assert fig["corr_adj_min"] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("where", [0, 6])
def test_lowest_adjacent_correlation_in_either_place(tmp_path, where):
    # codes where and where + 1 are anti-correlated; every other neighbour pair is identical
    def skew(s, k, u):
        x = u - 7.5
        return -x if k > where else x
    write_sweep(tmp_path, skew)
    fig = mm.summarise(mm.collect(tmp_path)[("tt", 25.0)])
    assert fig["corr_adj_min"] == pytest.approx(-1.0, abs=1e-12)
    assert fig[f"corr_adj_{where}"] == pytest.approx(-1.0, abs=1e-12)
    other = 6 if where == 0 else 0
    assert fig[f"corr_adj_{other}"] == pytest.approx(1.0, abs=1e-12)


def test_sigma_over_noise(tmp_path):
    write_sweep(tmp_path, lambda s, k, u: (u - 7.5) * (1 + k), temp=-20.0)
    lines = mm.report(tmp_path, ["tt:-20=0.5"])
    base = math.sqrt(340 / 15)
    want = f"tt -20 C sigma_s_over_n_max = {8 * base / 0.5:.3f}"
    assert want in lines


def test_conditions_kept_apart(tmp_path):
    write_sweep(tmp_path, lambda s, k, u: u, temp=25.0)
    write_sweep(tmp_path, lambda s, k, u: 2 * u, temp=-20.0)
    data = mm.collect(tmp_path)
    assert set(data) == {("tt", 25.0), ("tt", -20.0)}
    a = mm.summarise(data[("tt", 25.0)])["sigma_s_ps_c0"]
    b = mm.summarise(data[("tt", -20.0)])["sigma_s_ps_c0"]
    assert b == pytest.approx(2 * a, rel=1e-12)


def test_missing_unit_fails(tmp_path):
    write_sweep(tmp_path, None, lines=lambda s, k: "".join(
        f"skew_ps_{u} = 0.1\n" for u in range(16) if not (k == 3 and u == 9)))
    with pytest.raises(mm.MismatchError, match="units \\[9\\]"):
        mm.collect(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_sweep(tmp_path, None, lines=lambda s, k: "".join(
        f"skew_ps_{u} = {'0.1x' if u == 4 else u}\n" for u in range(16)))
    with pytest.raises(mm.MismatchError, match="not a number"):
        mm.collect(tmp_path)


def test_missing_code_fails(tmp_path):
    write_sweep(tmp_path, lambda s, k, u: u, codes=[0, 1, 2, 3, 4, 5, 7])
    with pytest.raises(mm.MismatchError, match="codes \\[6\\]"):
        mm.summarise(mm.collect(tmp_path)[("tt", 25.0)])


def test_foreign_folder_and_off_code_voltage_fail(tmp_path):
    with pytest.raises(mm.MismatchError):
        mm.parse_folder("tt_visl_0.95_sample_1")
    with pytest.raises(mm.MismatchError):
        mm.parse_folder("tt_temp_25_visl_0.95_sample")
    with pytest.raises(mm.MismatchError, match="no code"):
        mm.parse_folder("tt_temp_25.0_visl_0.9700_sample_1")
    assert mm.parse_folder("ss_brk_6e-11_temp_-20.0_visl_1.0214_sample_2") == ("ss", 2, -20.0, 2)


def test_command_exits_nonzero_on_empty_folder(tmp_path):
    r = subprocess.run([sys.executable, "-m", "ridge.mismatch", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert r.stdout == ""


def test_folder_names_as_signoff_writes_them():
    # the sweep's own folder names: visl as given on the command line, temp with one decimal
    assert mm.parse_folder("tt_brk_6e-11_temp_-20.0_visl_0.95_sample_1") == ("tt", 1, -20.0, 0)
    assert mm.parse_folder("tt_brk_6e-11_temp_85.0_visl_1.1999_sample_2") == ("tt", 2, 85.0, 7)
    assert mm.parse_folder("tt_brk_6e-11_temp_25.0_visl_1.0928_sample_1") == ("tt", 1, 25.0, 4)
