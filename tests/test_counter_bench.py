"""The counter's Icarus stream bench (tb/tb_counter_streams.sv) on short hand-written cases
(tests/cases/counter/): no failure on a correct case; a failure for a wrong count, for counts that
take the start edge as counted, for a garbled line, a missing end line, a wrong end count, and a
missing case file; no figure and a non-zero exit for a missing index."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "counter"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("counter_bench") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out), str(ROOT / "rtl/ridge_counter.sv"),
                    str(ROOT / "tb/tb_counter_streams.sv")], check=True)
    return out


def _run(bench, tmp_path, names):
    index = tmp_path / "index.txt"
    index.write_text("# test index\n" + "".join(f"{p}\n" for p in names) + f"end {len(names)}\n")
    r = subprocess.run(["vvp", "-n", str(bench), f"+index={index}"], capture_output=True, text=True)
    m = re.search(r"^failures = (\d+)$", r.stdout, re.M)
    return r.returncode, (int(m.group(1)) if m else None), r.stdout


def test_correct_case_passes(bench, tmp_path):
    rc, failures, out = _run(bench, tmp_path, [CASES / "short_ok.txt"])
    assert rc == 0 and failures == 0, out


@pytest.mark.parametrize("case", ["wrong_count", "start_edge_counts", "garbled", "no_end",
                                  "end_mismatch"])
def test_bad_case_fails(bench, tmp_path, case):
    rc, failures, out = _run(bench, tmp_path, [CASES / "short_ok.txt", CASES / f"{case}.txt"])
    assert failures is not None and failures > 0, out


def test_missing_case_file_fails(bench, tmp_path):
    rc, failures, out = _run(bench, tmp_path, [CASES / "short_ok.txt", tmp_path / "absent.txt"])
    assert failures is not None and failures > 0, out


def test_missing_index_gives_no_figure(bench, tmp_path):
    r = subprocess.run(["vvp", "-n", str(bench), f"+index={tmp_path / 'absent.txt'}"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "failures =" not in r.stdout
