"""Tests of ridge.estimator: the most-common-value estimate on streams with known answers, the bit
file and its refusals, and hmin_95 taken over dies after each die's lowest over temperature."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ridge import estimator as est

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "estimator"
BAD = ["truncated.bits", "extra_byte.bits", "garbled_header.bits", "nonzero_padding.bits", "empty.bits"]


def test_known_answer_600_of_1000():
    # p_hat = 600/1000 = 0.6
    # p_u   = 0.6 + 2.576 * sqrt(0.6 * 0.4 / 999) = 0.6 + 2.576 * sqrt(2.402402e-4)
    #       = 0.6 + 2.576 * 0.01549969 = 0.6 + 0.03992719 = 0.63992719
    # h_min = -log2(0.63992719) = 0.44640088 / 0.69314718 = 0.64402033
    # (a factor of 2 under the root gives 0.6072, Z = 1.96 gives 0.6657, L in place of L - 1 0.644065)
    h, p_u, p_hat, n = est.mcv(est.read_bits(CASES / "known_600_of_1000.bits"))
    assert n == 1000
    assert p_hat == 0.6
    assert p_u == pytest.approx(0.63992719, abs=1e-8)
    assert h == pytest.approx(0.64402033, abs=1e-7)


def test_biased_both_polarities_same_figure():
    # 800 of 1001 ones, and its complement (800 of 1001 zeros):
    # p_hat = 800/1001 = 0.79920080; p_hat (1 - p_hat) = 0.79920080 * 0.20079920 = 0.16047888
    # p_u   = 0.79920080 + 2.576 * sqrt(0.16047888 / 1000) = 0.79920080 + 2.576 * 0.01266803
    #       = 0.79920080 + 0.03263283 = 0.83183363
    # h_min = -log2(0.83183363) = 0.18412282 / 0.69314718 = 0.26563308
    ones = est.read_bits(CASES / "mostly_ones_800_of_1001.bits")
    zeros = est.read_bits(CASES / "mostly_zeros_800_of_1001.bits")
    assert int(ones.sum()) == 800 and int(zeros.sum()) == 201
    a, b = est.mcv(ones), est.mcv(zeros)
    assert a == b
    assert a[2] == pytest.approx(0.79920080, abs=1e-8)
    assert a[1] == pytest.approx(0.83183363, abs=1e-7)
    assert a[0] == pytest.approx(0.26563308, abs=1e-7)


def test_constant_streams_have_no_entropy():
    h, p_u, p_hat, n = est.mcv(est.read_bits(CASES / "constant_ones_4096.bits"))
    assert (h, p_u, p_hat, n) == (0.0, 1.0, 1.0, 4096)
    assert math.copysign(1.0, h) == 1.0              # prints as 0, not -0
    assert est.mcv(np.zeros(50, dtype=np.uint8))[0] == 0.0


def test_balanced_stream_near_one_bit():
    # p_hat = 2048/4096 = 0.5: p_u = 0.5 + 2.576 * sqrt(0.25 / 4095) = 0.5 + 2.576 * 0.00781345
    #       = 0.5 + 0.02012746 = 0.52012746
    # h_min = -log2(0.52012746) = 0.65368139 / 0.69314718 = 0.943063
    h = est.mcv(np.tile(np.array([0, 1], dtype=np.uint8), 2048))[0]
    assert h == pytest.approx(0.943063, abs=1e-6)


def test_round_trip(tmp_path):
    rng = np.random.default_rng(7)
    for n in (1, 7, 8, 9, 1001):
        bits = rng.integers(0, 2, n).astype(np.uint8)
        p = tmp_path / f"s{n}.bits"
        est.write_bits(p, bits)
        back = est.read_bits(p)
        assert back.dtype == np.uint8 and np.array_equal(back, bits)
        assert p.read_bytes().startswith(f"ridge-bits 1 n={n}\n".encode())
        assert len(p.read_bytes()) == len(f"ridge-bits 1 n={n}\n") + (n + 7) // 8


def test_writer_agrees_with_the_generated_files():
    for name in ("known_600_of_1000.bits", "mostly_ones_800_of_1001.bits", "mostly_zeros_800_of_1001.bits"):
        data = (CASES / name).read_bytes()
        assert est.encode_bits(est.decode_bits(data)) == data


def test_msb_first():
    assert est.encode_bits(np.array([1, 0, 0, 0, 0, 0, 0, 0, 1], dtype=np.uint8)) == b"ridge-bits 1 n=9\n\x80\x80"


@pytest.mark.parametrize("name", BAD)
def test_bad_files_refused(name):
    with pytest.raises(ValueError):
        est.read_bits(CASES / name)


@pytest.mark.parametrize("data", [
    b"", b"ridge-bits 1 n=8", b"ridge-bits 1 n=08\n\x00", b"ridge-bits 2 n=8\n\x00",
    b" ridge-bits 1 n=8\n\x00", b"ridge-bits 1 n=-8\n\x00", b"\x00" * 200,
])
def test_garbled_bytes_refused(data):
    with pytest.raises(ValueError):
        est.decode_bits(data)


@pytest.mark.parametrize("bits", [
    np.array([0, 1, 2], dtype=np.uint8), np.array([0.0, 1.0]), np.zeros((2, 4), dtype=np.uint8),
    np.array([], dtype=np.uint8), np.array([1], dtype=np.uint8),
])
def test_mcv_refuses_bad_samples(bits):
    with pytest.raises(ValueError):
        est.mcv(bits)


def _cli(path):
    return subprocess.run([sys.executable, "-m", "ridge.estimator", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_prints_figures():
    done = _cli(CASES / "known_600_of_1000.bits")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert lines == {"h_min": "0.644020", "p_u": "0.639927", "p_hat": "0.600000", "n": "1000"}


@pytest.mark.parametrize("name", BAD + ["no_such_file.bits"])
def test_cli_bad_file_fails_with_no_figure(name):
    done = _cli(CASES / name)
    assert done.returncode != 0
    assert "h_min" not in done.stdout and done.stderr


def test_case_files_are_current():
    done = subprocess.run([sys.executable, str(CASES / "make_cases.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "GENERATED" in (CASES / "README.md").read_text()


# --- die figures and hmin_95

def test_die_figure_is_lowest_over_temperature_both_orders():
    assert est.die_figure({-20: 0.90, 25: 0.99, 85: 0.95}) == 0.90
    assert est.die_figure({-20: 0.99, 25: 0.95, 85: 0.90}) == 0.90
    assert est.die_figure({-20: 0.97, 25: 0.93, 85: 0.98}) == 0.93


def test_cold_and_hot_failures_fail_hmin_95():
    # dies 0-4 weak only at -20 C (0.80..0.84), dies 5-9 weak only at 85 C (0.85..0.89), 90 dies at
    # 0.98 / 0.99 / 0.97 (-20 / 25 / 85 C). Die figures: 0.80..0.89, then ninety at 0.97; the
    # sixth-lowest is 0.85: fails 0.95. The worst of per-temperature sixth-lowests would be
    # min(0.98, 0.99, 0.97) = 0.97 (each temperature has only five weak dies): it would pass.
    dies = []
    for i in range(100):
        d = {-20: 0.98, 25: 0.99, 85: 0.97}
        if i < 5:
            d[-20] = 0.80 + 0.01 * i
        elif i < 10:
            d[85] = 0.80 + 0.01 * i
        dies.append(d)
    right = est.hmin_95_dies(dies)
    wrong = min(est.hmin_95([d[t] for d in dies]) for t in est.TEMPS_C)
    assert right == pytest.approx(0.85)
    assert wrong == pytest.approx(0.97)
    assert right < 0.95 <= wrong


def test_clean_case_is_sixth_lowest_of_100():
    # figures 0.9500, 0.9504, ..., 0.9896, in a scrambled order: the sixth-lowest is 0.9520
    # (the fifth 0.9516, the seventh 0.9524)
    figs = [0.95 + 0.0004 * ((k * 37) % 100) for k in range(100)]
    assert est.hmin_95(figs) == pytest.approx(0.9520)
    assert est.hmin_95(sorted(figs)) == est.hmin_95(sorted(figs, reverse=True)) == est.hmin_95(figs)


def test_unequal_values_both_orders():
    figs = [0.99] * 94 + [0.90, 0.91, 0.92, 0.93, 0.94, 0.96]
    assert est.hmin_95(figs) == 0.96
    assert est.hmin_95(figs[::-1]) == 0.96


@pytest.mark.parametrize("n, k", [(100, 6), (200, 11), (20, 2), (21, 2), (40, 3), (19, 1), (10, 1), (1, 1)])
def test_rank_for_other_counts(n, k):
    # k-th lowest, k = n - ceil(0.95 n) + 1: at least 95% of the dies reach the figure
    figs = [0.5 + i / 1000 for i in range(n)][::-1]
    got = est.hmin_95(figs)
    assert got == 0.5 + (k - 1) / 1000
    assert sum(f >= got for f in figs) >= 0.95 * n


@pytest.mark.parametrize("dies", [
    [],
    [{-20: 0.99, 25: 0.99}],                                   # 85 C missing
    [{-20: 0.99, 25: 0.99, 85: 0.99, 125: 0.99}],              # a temperature not judged
    [{-20: 0.99, 25: float("nan"), 85: 0.99}],
    [{-20: 0.99, 25: 1.2, 85: 0.99}],
    [{-20: 0.99, 25: "0.99x", 85: 0.99}],
])
def test_bad_dies_refused(dies):
    with pytest.raises(ValueError):
        est.hmin_95_dies(dies)


@pytest.mark.parametrize("figs", [[], [0.99, float("nan")], [0.99, -0.1], [0.99, None]])
def test_bad_figures_refused(figs):
    with pytest.raises(ValueError):
        est.hmin_95(figs)
