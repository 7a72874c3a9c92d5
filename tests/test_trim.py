"""Tests of ridge.trim: the code with the most latches between 10% and 90% ones (inclusive, counts
410..3686 of 4,096), the lower code on a tie, and inputs that must be refused."""
import numpy as np
import pytest

from ridge import trim


def counts(live_by_code):
    """8 x 128 counts: at code c the first live_by_code[c] latches at 2048 ones, the rest stuck
    (alternately at 0 and at 4096, so that both ends are out)."""
    a = np.zeros((8, 128), dtype=np.int64)
    for c, k in enumerate(live_by_code):
        a[c, :k] = 2048
        a[c, k::2] = 4096
    return a


def test_better_code_low_and_high():
    got = trim.trim_search(counts([3, 9, 100, 40, 50, 60, 90, 1]))
    assert got == (2, (3, 9, 100, 40, 50, 60, 90, 1))
    got = trim.trim_search(counts([3, 9, 90, 40, 50, 60, 100, 1]))
    assert got == (6, (3, 9, 90, 40, 50, 60, 100, 1))


def test_tie_keeps_the_lower_code():
    assert trim.trim_search(counts([0, 0, 0, 120, 7, 120, 0, 0]))[0] == 3
    assert trim.trim_search(counts([5, 0, 0, 0, 0, 0, 0, 5]))[0] == 0
    assert trim.trim_search(counts([0] * 8)) == (0, (0,) * 8)       # nothing live: code 0


def test_boundary_counts():
    # 409 < 409.6 (out), 410 (in), 3686 < 3686.4 (in), 3687 (out)
    a = np.zeros((8, 128), dtype=np.int64)
    a[0, :4] = [409, 410, 3686, 3687]
    a[1, :3] = [410, 410, 3686]
    a[2, :4] = [409, 409, 3687, 3687]
    a[3, :] = 4096
    assert trim.live(a)[:4] == (2, 3, 0, 0)
    assert trim.trim_search(a)[0] == 1


def test_bounds_inclusive_at_exact_fractions():
    # at 10 clocks, 1 and 9 ones are exactly 10% and 90%: inside; 0 and 10 are out
    a = np.zeros((8, 128), dtype=np.int64)
    a[5, :4] = [0, 1, 9, 10]
    assert trim.live(a, clocks=10)[5] == 2


def test_list_of_lists_accepted():
    a = counts([1, 2, 3, 4, 5, 6, 7, 8])
    assert trim.trim_search(a.tolist()) == trim.trim_search(a) == (7, (1, 2, 3, 4, 5, 6, 7, 8))


def _bad():
    good = counts([10] * 8)
    neg = good.copy(); neg[4, 7] = -1
    over = good.copy(); over[0, 0] = 4097
    ragged = good.tolist(); ragged[3] = ragged[3][:-1]
    text = good.tolist(); text[2][2] = "2048"
    return {
        "7 codes": good[:7], "127 latches": good[:, :127], "transposed": good.T, "flat": good.ravel(),
        "floats": good.astype(float), "a count below 0": neg, "a count above the clocks": over,
        "ragged": ragged, "a string": text, "none": None,
    }


@pytest.mark.parametrize("what", list(_bad()))
def test_garbled_inputs_refused(what):
    with pytest.raises(ValueError):
        trim.trim_search(_bad()[what])


@pytest.mark.parametrize("clocks", [0, -4096, 4096.0, True])
def test_bad_clocks_refused(clocks):
    with pytest.raises(ValueError):
        trim.trim_search(counts([10] * 8), clocks=clocks)


def test_cli(tmp_path, capsys):
    p = tmp_path / "counts.txt"
    a = counts([3, 9, 90, 40, 50, 60, 100, 1])
    p.write_text("# ones of 128 latches over 4096 clocks, one line a code\n"
                 + "".join(" ".join(map(str, row)) + "\n" for row in a))
    assert trim.main([str(p)]) == 0
    out = capsys.readouterr().out
    assert "code = 6\n" in out and "live_6 = 100\n" in out and "live_2 = 90\n" in out
    p.write_text("".join(" ".join(map(str, row)) + "\n" for row in a[:7]))
    assert trim.main([str(p)]) == 1
    assert "code" not in capsys.readouterr().out
    p.write_text("1 2 x\n")
    assert trim.main([str(p)]) == 1
