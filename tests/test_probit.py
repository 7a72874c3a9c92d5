"""Tests of ridge.probit: known answers, a curve the probit does not fit, and logs that must fail."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ridge import probit as pb

CASES = Path(__file__).parent / "cases" / "probit"


def counts(mu, sigma, skews, n=240):
    return [(s, round(n * pb.phi((mu - s) / sigma)), n) for s in skews]


SKEWS = [m * 0.36 for m in (-2, -1.2, -0.6, 0, 0.6, 1.2, 2)]


def test_phi_and_probit_invert():
    for x in (-3.0, -1.0, 0.0, 0.5, 2.5):
        assert pb.probit(pb.phi(x)) == pytest.approx(x, abs=1e-9)
    assert pb.phi(0) == 0.5


def test_known_case_file():
    # expected counts of mu = 0.05 ps, sigma = 0.3 ps, rounded: the fit returns them within rounding
    points, static = pb.parse((CASES / "known.log").read_text())
    assert static == 0.25
    fig = pb.judge(points, static)
    assert fig["probit_mu_ps"] == pytest.approx(0.05, abs=0.003)
    assert fig["probit_sigma_ps"] == pytest.approx(0.3, rel=0.01)
    assert fig["probit_over_static"] == pytest.approx(1.2, rel=0.01)
    assert fig["probit_range_lo_ps"] == pytest.approx(-0.72)
    assert fig["probit_range_hi_ps"] == pytest.approx(0.72)
    assert all(abs(fig[f"probit_resid_{i}"]) < 0.2 for i in range(7))


def test_rising_curve_has_negative_slope_rejected():
    # Q high more often at larger skew: not the bench's convention, no figure
    pts = [(s, n - k, n) for s, k, n in counts(0.0, 0.3, SKEWS)]
    with pytest.raises(pb.ProbitError):
        pb.judge(pts)


def test_standard_error_shrinks_with_counts():
    a = pb.fit(counts(0.0, 0.3, SKEWS, n=240))
    b = pb.fit(counts(0.0, 0.3, SKEWS, n=2400))
    assert b[3] < a[3] / 2.5


def test_a_non_probit_curve_fails_the_residuals():
    # a step at 0 with a flat 50% shoulder: counts no probit follows
    pts = [(-0.72, 240, 240), (-0.432, 240, 240), (-0.216, 120, 240), (0.0, 120, 240),
           (0.216, 120, 240), (0.432, 0, 240), (0.72, 0, 240)]
    with pytest.raises(pb.ProbitError):
        pb.judge(pts)


def test_one_line_a_decision():
    # 1680 seeded Bernoulli decisions on a skew ramp: the fit finds mu and sigma within 3 se
    import random
    rnd = random.Random(7)
    mu, sigma = -0.02, 0.25
    pts = []
    for c in range(1680):
        s = -0.72 + 1.44 * c / 1679
        pts.append((s, int(rnd.random() < pb.phi((mu - s) / sigma)), 1))
    fig = pb.judge(pts)
    assert fig["probit_decisions"] == 1680
    assert abs(fig["probit_sigma_ps"] - sigma) < 3 * fig["probit_sigma_se_ps"]
    assert abs(fig["probit_mu_ps"] - mu) < 3 * fig["probit_mu_se_ps"]
    assert fig["probit_sigma_se_ps"] < 0.03
    assert "probit_resid_6" in fig and "probit_resid_7" not in fig


def test_too_few_inner_points():
    pts = [(-1.0, 240, 240), (-0.5, 240, 240), (0.0, 120, 240), (0.5, 0, 240), (1.0, 0, 240)]
    with pytest.raises(pb.ProbitError):
        pb.judge(pts)


def test_chi2_upper_tail():
    # dof 2: P = exp(-x / 2); dof 1 at 3.841: 0.05
    assert pb.chi2_upper(4.0, 2) == pytest.approx(math.exp(-2.0), rel=1e-9)
    assert pb.chi2_upper(3.841459, 1) == pytest.approx(0.05, rel=1e-4)
    assert pb.chi2_upper(20.0, 5) == pytest.approx(0.0012497, rel=1e-3)


@pytest.mark.parametrize("text", [
    "no lines here\n",
    "scurve 0.1 5 3\n",
    "scurve 0.1 x 240\n",
    "scurve 0.1 2.5 240\n",
])
def test_bad_logs(text):
    with pytest.raises(pb.ProbitError):
        pb.judge(*pb.parse(text))


def test_command_exit_codes(tmp_path):
    ok = subprocess.run([sys.executable, "-m", "ridge.probit", str(CASES / "known.log")],
                        capture_output=True, text=True)
    assert ok.returncode == 0
    assert "probit_sigma_ps = " in ok.stdout
    bad = tmp_path / "run.log"
    bad.write_text("scurve 0.1 5 240\n")
    fail = subprocess.run([sys.executable, "-m", "ridge.probit", str(bad)],
                          capture_output=True, text=True)
    assert fail.returncode != 0
    assert "=" not in fail.stdout


def test_five_skews_as_the_bench_echoes_them():
    # the recorded bench's layout: one line a skew (counts), five skews of 200 decisions at
    # m g, m = -1.6, -0.8, 0, 0.8, 1.6: five bins, 3 dof, the fit within rounding of the counts
    g = 0.306
    pts = counts(0.01, 0.28, [m * g for m in (-1.6, -0.8, 0, 0.8, 1.6)], n=200)
    fig = pb.judge(pts)
    assert fig["probit_dof"] == 3
    assert "probit_resid_4" in fig and "probit_resid_5" not in fig
    assert fig["probit_sigma_ps"] == pytest.approx(0.28, rel=0.03)
    assert fig["probit_mu_ps"] == pytest.approx(0.01, abs=0.005)
    assert fig["probit_decisions"] == 1000


def test_method_ratio_where_the_bench_printed_one():
    # sig_method_ps (the balance bench's sigma_n for the run's latch and noise) gives
    # probit_over_method; a log without it gives none
    text = (CASES / "known.log").read_text()
    assert pb.parse_method(text) is None
    fig = pb.judge(*pb.parse(text), pb.parse_method(text))
    assert "probit_over_method" not in fig
    text += "sig_method_ps = 2.000000e-01\n"
    assert pb.parse_method(text) == 0.2
    fig = pb.judge(*pb.parse(text), pb.parse_method(text))
    assert fig["probit_over_method"] == pytest.approx(1.5, rel=0.01)
    with pytest.raises(pb.ProbitError):
        pb.parse_method("sig_method_ps = x\n")
