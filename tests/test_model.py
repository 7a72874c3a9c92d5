"""Tests of the latch-array model (ridge.model) and its delay law (ridge.delay_law)."""
import math

import numpy as np
import pytest

from ridge import delay_law, model


# --- delay law -----------------------------------------------------------------------------------

def test_delay_known_values():
    # d = t0 + tau ln(1 + xc/x): t0 = 200, tau = 100, xc = 25 ps; at x = 25 ps: 200 + 100 ln 2
    assert delay_law.delay(25.0, 200.0, 100.0, 25.0) == pytest.approx(269.3147, abs=1e-3)
    # small x: slope -tau against ln x (a factor of 10 in x is 230.26 ps at tau = 100)
    d1 = delay_law.delay(1e-3, 200.0, 100.0, 25.0)
    d2 = delay_law.delay(1e-2, 200.0, 100.0, 25.0)
    assert d1 - d2 == pytest.approx(100.0 * math.log(10.0), rel=1e-3)
    assert delay_law.local_slope(1e-3, 100.0, 25.0) == pytest.approx(100.0, rel=1e-4)
    assert delay_law.local_slope(25.0, 100.0, 25.0) == pytest.approx(50.0)


def test_distance_inverts_delay_and_refuses_early_delays():
    x = np.array([1e-3, 0.1, 1.0, 10.0, 100.0])
    d = delay_law.delay(x, 150.0, 80.0, 20.0)
    assert delay_law.distance(d, 150.0, 80.0, 20.0) == pytest.approx(x, rel=1e-9)
    assert np.isinf(delay_law.distance(149.0, 150.0, 80.0, 20.0))


def test_unit_skews_sign():
    # SN won (+1) at zero applied skew: the unit balances at a negative skew; RN won: positive
    d = delay_law.delay(0.5, 200.0, 100.0, 25.0)
    s = delay_law.unit_skews([d, d], [1.0, -1.0], 200.0, 100.0, 25.0)
    assert s == pytest.approx([-0.5, 0.5])
    # unresolved: at the applied skew
    assert delay_law.unit_skews([np.nan], [0.0], 200.0, 100.0, 25.0, skews0=[0.3]) == pytest.approx([0.3])


def _synthetic(rng, t0=210.0, tau=95.0, xc=25.0, n=32, a=3.0):
    s0 = rng.normal(0.1, 1.2, n)
    d0 = delay_law.delay(np.abs(s0), t0, tau, xc)
    dir0 = np.where(0.0 > s0, 1.0, -1.0)
    sk = np.full(n, a)
    sk[24:] = 30.0
    d1 = delay_law.delay(np.abs(sk - s0), t0, tau, xc)
    dir1 = np.where(sk > s0, 1.0, -1.0)
    return s0, d0, dir0, sk, d1, dir1


def test_fit_recovers_a_known_law():
    rng = np.random.default_rng(7)
    s0, d0, dir0, sk, d1, dir1 = _synthetic(rng)
    f = delay_law.fit(d0, dir0, sk, d1, dir1)
    assert f["tau"] == pytest.approx(95.0, rel=0.02)
    assert f["t0"] == pytest.approx(210.0, abs=3.0)
    assert f["s0"] == pytest.approx(s0, abs=0.02)
    assert f["rms"] < 0.5


def test_fit_refuses_too_few_resolved_units():
    rng = np.random.default_rng(7)
    s0, d0, dir0, sk, d1, dir1 = _synthetic(rng)
    d0[:26] = np.nan
    with pytest.raises(ValueError):
        delay_law.fit(d0, dir0, sk, d1, dir1)


# --- the latch as a Bernoulli source -------------------------------------------------------------

def test_p_one_known_values_and_sign():
    assert model.p_one(0.0, 0.3) == pytest.approx(0.5)
    # one sigma: Phi(-1) = 0.158655; a positive skew (RN must come later) gives fewer ones
    assert model.p_one(0.3, 0.3) == pytest.approx(0.158655, abs=1e-6)
    assert model.p_one(-0.3, 0.3) == pytest.approx(0.841345, abs=1e-6)
    with pytest.raises(ValueError):
        model.p_one(0.1, 0.0)


def test_xor_probability_and_bias():
    assert model.xor_p([0.1, 0.1]) == pytest.approx(0.18)          # 2 x 0.1 x 0.9
    assert model.xor_p([0.5, 0.0, 1.0]) == pytest.approx(0.5)
    assert model.xor_p([1.0, 1.0, 0.0]) == pytest.approx(0.0)
    p = np.array([0.2, 0.35, 0.9, 0.03])
    bias = abs(model.xor_p(p) - 0.5)
    assert bias == pytest.approx(0.5 * math.exp(-model.ln_sum(p)))


def test_xor_shortcut_matches_the_literal_xor():
    rng = np.random.default_rng(3)
    p = np.array([0.3, 0.45, 0.02, 0.6, 0.97])
    n = 400_000
    bits = np.zeros(n, dtype=np.uint8)
    for pi in p:
        bits ^= model.latch_bits(pi, n, rng)
    assert bits.mean() == pytest.approx(model.xor_p(p), abs=0.003)


def test_draw_latches_reproduces_mean_and_covariance():
    rng = np.random.default_rng(11)
    mean = np.array([0.1, -0.2, 0.3])
    cov = np.array([[1.0, 0.9, 0.5], [0.9, 1.0, 0.6], [0.5, 0.6, 0.8]])
    x = model.draw_latches(mean, cov, 200_000, rng)
    assert x.mean(axis=0) == pytest.approx(mean, abs=0.01)
    assert np.cov(x, rowvar=False) == pytest.approx(cov, abs=0.01)
    with pytest.raises(ValueError):
        model.draw_latches(mean, -cov, 10, rng)


# --- design review F2: the trim gains only what correlated skews allow --------------------------

def _dies(vec_units, sigma_n, rng, dies=20):
    mean, cov = model.vector_stats(vec_units)
    drawn = model.draw_latches(mean, cov, dies * model.LATCHES, rng)
    sk = drawn.reshape(dies, model.LATCHES, len(model.TEMPS), model.CODES)
    return model.run_dies(sk, sigma_n, rng, dies=dies, bits=20_000), sk


def test_equal_skews_at_every_code_give_no_trim_gain():
    rng = np.random.default_rng(5)
    base = rng.normal(0.0, 1.0, (32, 1, 1))
    units = np.broadcast_to(base, (32, len(model.TEMPS), model.CODES)).reshape(32, -1)
    sigma_n = np.full((len(model.TEMPS), model.CODES), 0.25)
    res, sk = _dies(units, sigma_n, rng)
    p = model.p_one(sk[:, :, 1, :], 0.25)
    assert model.trim_gain(p) == 0.0
    # the counts' own scatter may make the search pick another code, but that code wins nothing
    live = model.live_count(np.moveaxis(p, -1, -2))                   # dies x 8
    chosen = live[np.arange(len(res["code"])), res["code"]]
    assert np.all(chosen == live[:, 0])


def test_model_reproduces_adjacent_code_correlation_and_trim_gain():
    # units whose skews drift by their own amount from code to code (correlation about 0.99)
    rng = np.random.default_rng(9)
    n = 400
    start = rng.normal(0.0, 1.3, n)
    drift = rng.normal(0.0, 0.02, n)
    codes = np.arange(model.CODES)
    one_t = start[:, None] * (1 - 0.04 * codes) + drift[:, None] * codes
    units = np.stack([one_t] * len(model.TEMPS), axis=1).reshape(n, -1)
    sigma_n = np.tile(0.25 + 0.0 * codes, (len(model.TEMPS), 1))
    mean, cov = model.vector_stats(units)
    drawn = model.draw_latches(mean, cov, 20_000, rng)
    assert model.adjacent_corr(drawn, temp_index=1) == pytest.approx(model.adjacent_corr(units, temp_index=1), abs=0.05)
    p_units = model.p_one(units.reshape(n, len(model.TEMPS), model.CODES)[:, 1, :], sigma_n[1])
    p_model = model.p_one(drawn.reshape(-1, len(model.TEMPS), model.CODES)[:, 1, :], sigma_n[1])
    gain_units = model.trim_gain(p_units[None]) * model.LATCHES / n
    gain_model = model.trim_gain(p_model[None]) * model.LATCHES / len(p_model)
    assert gain_model == pytest.approx(gain_units, abs=2.0)
    assert gain_units > 1.0                              # the case has a gain to reproduce


def test_run_dies_refuses_a_wrong_shape():
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError):
        model.run_dies(np.zeros((3, 128, 3, 7)), np.ones((3, 8)), rng, dies=3)
