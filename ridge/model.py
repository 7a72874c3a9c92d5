"""The latch-array model of Ridge (model figures): 128 latches as Bernoulli sources, trimmed once.

A latch whose balance skew is s (ps; the RN-after-SN skew at which it resolves either way) and
whose noise, referred to skew, is sigma_n (ps) gives a one (QX high: SN wins) on a clock edge that
releases both inputs together with probability

    p = Phi(-s / sigma_n)

and its bits from cycle to cycle are independent: only white noise above fclk/2 changes from one
cycle to the next, and no credit is taken for flicker noise, which acts as a slowly moving offset.

A die is 128 latches. Each latch's skews at the 8 island codes and the 3 temperatures form one
vector, drawn whole from the mean and covariance of the measured units' vectors (design review F2:
never code by code, so that the trim gains only what correlated skews allow). The raw bit is the
XOR of the 128 latches' bits; the XOR of independent bits is itself a Bernoulli bit with

    P(1) = 1/2 - 1/2 * prod(1 - 2 p_i)

so a die's 1,000,000 raw bits are drawn from that probability (exact in distribution, and 128
times cheaper than drawing every latch's bits). Its bias from 1/2 is 1/2 * prod|1 - 2 p_i|, so
what the XOR needs is sum ln(1 / |1 - 2 p_i|) (design review F11).

The trim is the production one (ridge.trim): at the trim temperature the counter counts each
latch's ones over 4,096 clocks at every code, and the code with the most latches between 10% and
90% is kept (the lower on a tie). The die then runs at that one code at every temperature; its
figure is the lowest SP 800-90B most-common-value min-entropy (ridge.estimator) over the three
temperatures, and hmin_95 is the sixth-lowest of the 100 dies' figures.
"""
import math

import numpy as np

from ridge import estimator, trim

TEMPS = (-20.0, 25.0, 85.0)      # C; the trim is made at 25 C
TRIM_TEMP = 25.0
CODES = 8
LATCHES = 128
DIES = 100
CLOCKS = 4096                    # the counter's window
BITS = 1_000_000                 # bits a die, a temperature


def latch_bits(p, n, rng):
    """n bits of one latch whose probability of a one is p (uint8 0/1), drawn from rng."""
    if not 0.0 <= p <= 1.0:
        raise ValueError(f"probability {p} outside [0, 1]")
    return (rng.random(int(n)) < p).astype(np.uint8)


_erfc = np.vectorize(math.erfc, otypes=[float])


def p_one(skew_ps, sigma_n_ps):
    """Probability of a one: Phi(-s / sigma_n) = erfc(s / (sigma_n sqrt 2)) / 2."""
    s = np.asarray(skew_ps, dtype=float)
    sn = np.asarray(sigma_n_ps, dtype=float)
    if np.any(sn <= 0) or not np.all(np.isfinite(sn)):
        raise ValueError("sigma_n must be positive and finite")
    return 0.5 * _erfc(s / (sn * math.sqrt(2.0)))


def xor_p(p, axis=-1):
    """P(1) of the XOR of independent bits with probabilities p (along axis)."""
    return 0.5 - 0.5 * np.prod(1.0 - 2.0 * np.asarray(p, dtype=float), axis=axis)


def ln_sum(p, axis=-1):
    """sum ln(1 / |1 - 2 p_i|): the XOR's bias is 1/2 exp(-this) (inf for a fair latch)."""
    with np.errstate(divide="ignore"):
        return np.sum(-np.log(np.abs(1.0 - 2.0 * np.asarray(p, dtype=float))), axis=axis)


def draw_latches(mean, cov, n, rng):
    """n vectors from the normal distribution with this mean and covariance (covariance may be
    singular: fewer units than conditions)."""
    mean = np.asarray(mean, dtype=float)
    cov = np.asarray(cov, dtype=float)
    w, v = np.linalg.eigh(0.5 * (cov + cov.T))
    if w.min() < -1e-9 * max(w.max(), 1e-30):
        raise ValueError("covariance is not positive semidefinite")
    a = v * np.sqrt(np.clip(w, 0.0, None))
    return mean + rng.standard_normal((n, len(mean))) @ a.T


def vector_stats(units):
    """Mean and covariance of the units' vectors (units x conditions), the sample covariance."""
    units = np.asarray(units, dtype=float)
    if units.ndim != 2 or units.shape[0] < 2 or not np.all(np.isfinite(units)):
        raise ValueError("want at least two finite unit vectors")
    return units.mean(axis=0), np.cov(units, rowvar=False)


def live_count(p):
    """Latches whose expected ones-fraction lies in the trim window (10% to 90%), along the last axis."""
    p = np.asarray(p, dtype=float)
    return np.sum((p >= 0.1) & (p <= 0.9), axis=-1)


def run_dies(skews, sigma_n, rng, dies=DIES, latches=LATCHES, bits=BITS, temps=TEMPS):
    """The model's dies. skews: per die, latch, temperature, code (ps), shape (dies, latches, T, 8);
    sigma_n: per temperature and code (ps), shape (T, 8). Each die is trimmed once at TRIM_TEMP
    on counts drawn over CLOCKS clocks, then its bits are drawn at that code at every temperature.
    Returns a dict: code (dies), h (dies, T), die figure (dies), hmin_95, p (dies, latches, T) at
    the code, ln_sum at the code (dies, T) and at code 0 (dies, T)."""
    skews = np.asarray(skews, dtype=float)
    nt = len(temps)
    if skews.shape != (dies, latches, nt, CODES):
        raise ValueError(f"skews of shape {skews.shape}, want {(dies, latches, nt, CODES)}")
    p = p_one(skews, np.asarray(sigma_n, dtype=float)[None, None, :, :])
    it = list(temps).index(TRIM_TEMP)
    codes = np.zeros(dies, dtype=int)
    h = np.zeros((dies, nt))
    for d in range(dies):
        counts = rng.binomial(CLOCKS, p[d, :, it, :].T)          # 8 x latches, as the counter
        codes[d], _ = trim.trim_search(counts, clocks=CLOCKS)
        for t in range(nt):
            px = xor_p(p[d, :, t, codes[d]])
            h[d, t] = estimator.mcv((rng.random(bits) < px).astype(np.uint8))[0]
    figs = h.min(axis=1)
    at_code = p[np.arange(dies), :, :, codes]                    # dies, latches, T
    return {"code": codes, "h": h, "figure": figs,
            "hmin_95": estimator.hmin_95(list(figs)),
            "p": at_code,
            "ln_sum": ln_sum(np.moveaxis(at_code, 1, -1)),
            "ln_sum_code0": ln_sum(np.moveaxis(p[:, :, :, 0], 1, -1))}


def adjacent_corr(vectors, temp_index=None, nt=len(TEMPS)):
    """Lowest Pearson correlation between skews at adjacent codes (units x (T*8) vectors)."""
    v = np.asarray(vectors, dtype=float).reshape(len(vectors), nt, CODES)
    ts = range(nt) if temp_index is None else [temp_index]
    out = []
    for t in ts:
        for k in range(CODES - 1):
            out.append(np.corrcoef(v[:, t, k], v[:, t, k + 1])[0, 1])
    return float(min(out))


def trim_gain(p_by_code):
    """Latches won by the best code over code 0 (p_by_code: ... x latches x 8), from the expected
    ones-fractions: live count at the best code less at code 0, averaged over what precedes."""
    live = live_count(np.moveaxis(np.asarray(p_by_code, dtype=float), -1, -2))   # ... x 8
    return float(np.mean(live.max(axis=-1) - live[..., 0]))
