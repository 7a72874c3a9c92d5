"""ridge.counter_streams: the expected outputs of known streams (done on the 4,096th edge after a
start, not the 4,095th or 4,097th; the start edge adds nothing; a restart; a start held high), the
window counts of the written p streams (tight enough to catch a factor of 2 or a swapped p), and
a missing output folder, which must fail."""
import re

import numpy as np
import pytest

from ridge import counter_streams as cs

W = cs.WINDOW


def _window_counts(path):
    return [int(m) for m in re.findall(r"^# window: .*count (\d+)$", path.read_text(), re.M)]


def test_every_fourth_bit_counts_1024():
    start = np.zeros(W + 20, dtype=np.uint8)
    start[3] = 1
    obs = np.zeros(W + 20, dtype=np.uint8)
    obs[4::4] = 1                  # edges 4, 8, ...: 1,024 of the 4,096 after the start edge
    obs[3] = 1                     # on the start edge: must not count
    done, count = cs.expected(start, obs)
    last = 3 + W                   # the 4,096th edge after the start
    assert done[last] == 1 and done[last - 1] == 0
    assert count[last] == 1024
    assert count[3] == 0 and count[4] == 1
    assert all(c == 1024 for c in count[last:]) and all(done[last:])
    assert cs.windows(start, obs) == [(3, last, 1024)]


def test_restart_and_start_held_high():
    n = 2 * W
    start = np.zeros(n, dtype=np.uint8)
    start[0] = 1
    start[100] = 1                 # a restart inside the window
    obs = np.ones(n, dtype=np.uint8)
    done, count = cs.expected(start, obs)
    assert done.index(1) == 100 + W
    assert count[99] == 99 and count[100] == 0 and count[100 + W] == W
    held = np.zeros(n, dtype=np.uint8)
    held[:50] = 1                  # start high on edges 0-49: the window follows edge 49
    done, count = cs.expected(held, obs)
    assert max(count[:50]) == 0 and done.index(1) == 49 + W


def test_written_streams(tmp_path):
    assert cs.main([str(tmp_path)]) == 0
    counts = {p: _window_counts(tmp_path / f"p{p}.txt") for p in ("0", "1", "0.5", "0.1", "0.9")}
    assert counts["0"] == [0]
    assert counts["1"] == [W]
    # 4,096 draws: sigma 32 at p = 0.5, 19 at p = 0.1 and 0.9; bounds at about 5 sigma
    assert abs(counts["0.5"][0] - 2048) < 160
    assert abs(counts["0.1"][0] - 410) < 100
    assert abs(counts["0.9"][0] - 3686) < 100
    # and, with the fixed seed, exactly these (numpy's PCG64 streams are stable across releases)
    assert (counts["0.5"], counts["0.1"], counts["0.9"]) == ([2056], [422], [3646])
    assert _window_counts(tmp_path / "back_to_back.txt").__len__() == 3
    assert _window_counts(tmp_path / "restart_on_last_edge.txt").__len__() == 1
    assert _window_counts(tmp_path / "no_start.txt") == []
    index = (tmp_path / "index.txt").read_text().splitlines()
    assert index[-1] == f"end {len(cs.cases())}"
    # fixed seed: a second run writes the same files
    again = tmp_path / "again"
    again.mkdir()
    assert cs.main([str(again)]) == 0
    assert (again / "p0.5.txt").read_text() == (tmp_path / "p0.5.txt").read_text()


def test_case_file_lines_match_expected(tmp_path):
    assert cs.main([str(tmp_path)]) == 0
    rows = [ln.split() for ln in (tmp_path / "p0.5.txt").read_text().splitlines()
            if not ln.startswith("#")]
    assert rows[-1] == ["end", str(len(rows) - 1)]
    start, obs, done, count = (np.array([int(r[i]) for r in rows[:-1]]) for i in range(4))
    k = int(np.flatnonzero(start)[0])
    assert done[k + W] == 1 and done[k + W - 1] == 0
    assert count[k + W] == obs[k + 1:k + W + 1].sum()


def test_missing_folder_fails(tmp_path, capsys):
    missing = tmp_path / "nowhere"
    assert cs.main([str(missing)]) != 0
    assert not missing.exists()
    assert "no folder" in capsys.readouterr().err


def test_no_argument_fails():
    assert cs.main([]) != 0
