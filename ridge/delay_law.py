"""The latch's resolution delay against input skew, as the model takes it (model).

A latch released with its two inputs x apart from its own balance skew s0 (x = |s - s0|, ps) starts
its regeneration from an imbalance that grows in proportion to x while x is small, and that stops
growing once one input has risen before the other moves (x of the order of the input edge). With
the regeneration time constant tau the delay from the earlier input's edge is

    d(x) = t0 + tau * ln(1 + xc / x)

small x:  d = t0 + tau * ln(xc) - tau * ln(x)   (slope -tau against ln x: the plateau of the tau row)
large x:  d -> t0                               (the early input alone switches the latch)

and its local slope against ln x is tau * xc / (x + xc). t0, tau and xc (ps) are read at each
condition from the units of the array (ridge.char), never from the curve that they are compared with;
xc is held to 1-1000 ps (past that the law is the plain logarithm over every skew read here).
"""
import math

import numpy as np


def delay(x, t0, tau, xc):
    """Resolution delay (ps) at distance x (ps, > 0) from balance."""
    x = np.asarray(x, dtype=float)
    return t0 + tau * np.log1p(xc / x)


def distance(d, t0, tau, xc):
    """The inverse: distance from balance (ps) of a unit that resolved after d (ps); inf if d <= t0."""
    d = np.asarray(d, dtype=float)
    e = np.expm1(np.clip((d - t0) / tau, 0.0, 700.0))
    with np.errstate(divide="ignore"):
        return np.where(e > 0, xc / e, np.inf)


def local_slope(x, tau, xc):
    """-dd/d(ln x) at x: tau on the plateau (x << xc), falling as x nears xc."""
    return tau * xc / (np.asarray(x, dtype=float) + xc)


def nelder_mead(f, x0, step, iters=600, tol=1e-10):
    """Minimise f from x0 (numpy only): the simplex method of Nelder and Mead, a fixed count of steps."""
    n = len(x0)
    pts = [np.array(x0, dtype=float)]
    for i in range(n):
        p = np.array(x0, dtype=float)
        p[i] += step[i]
        pts.append(p)
    vals = [f(p) for p in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts = [pts[i] for i in order]
        vals = [vals[i] for i in order]
        if abs(vals[-1] - vals[0]) <= tol * (abs(vals[0]) + tol):
            break
        c = np.mean(pts[:-1], axis=0)
        xr = c + (c - pts[-1])
        fr = f(xr)
        if fr < vals[0]:
            xe = c + 2.0 * (c - pts[-1])
            fe = f(xe)
            pts[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = xr, fr
        else:
            xk = c + 0.5 * (pts[-1] - c)
            fk = f(xk)
            if fk < vals[-1]:
                pts[-1], vals[-1] = xk, fk
            else:
                for i in range(1, n + 1):
                    pts[i] = pts[0] + 0.5 * (pts[i] - pts[0])
                    vals[i] = f(pts[i])
    i = int(np.argmin(vals))
    return pts[i], vals[i]


def unit_skews(d0, dir0, t0, tau, xc, skews0=0.0):
    """Each unit's balance skew from its delay and direction at applied skew skews0 (ps).

    dir0 = +1: SN won (Q fell, QX rose), so skews0 > s0; -1: RN won. A unit that did not resolve in
    the window (d0 = nan) lies within the window's reach of balance: s0 = skews0."""
    d0 = np.asarray(d0, dtype=float)
    x0 = np.where(np.isnan(d0), 0.0, distance(np.nan_to_num(d0, nan=1e9), t0, tau, xc))
    return np.asarray(skews0, dtype=float) - np.asarray(dir0, dtype=float) * x0


_GRID = np.concatenate([np.logspace(-5.0, 1.3, 4000)])     # |distance| candidates, ps


def pair_skews(d0, dir0, skews0, d1, dir1, skews1, tau, xc):
    """Each unit's balance skew and own t0 from its two transients, tau and xc given.

    The unit's own t0 (mismatch moves it by a few ps) cancels in d1 - d0 = L(|skews1 - s|) -
    L(|skews0 - s|), L(x) = tau ln(1 + xc/x); s is searched on the side of skews0 that dir0 gives
    and of skews1 that dir1 gives (distances 1e-5 to 20 ps from skews0, log-spaced). A unit that
    did not resolve in a transient sits at that transient's skew."""
    n = len(d0)
    s = np.empty(n)
    t0u = np.full(n, np.nan)
    L = lambda x: tau * np.log1p(xc / np.maximum(x, 1e-12))
    for u in range(n):
        if np.isnan(d0[u]):
            s[u] = skews0[u]
            continue
        if np.isnan(d1[u]):
            s[u] = skews1[u]
            continue
        cand = skews0[u] - dir0[u] * _GRID
        cand = cand[np.sign(skews1[u] - cand) == dir1[u]]
        if cand.size == 0:
            raise ValueError(f"unit {u}: its two directions admit no balance skew")
        g = L(np.abs(skews1[u] - cand)) - L(np.abs(skews0[u] - cand))
        s[u] = cand[np.argmin(np.abs(g - (d1[u] - d0[u])))]
        t0u[u] = d0[u] - L(abs(skews0[u] - s[u]))
    return s, t0u


def fit(d0, dir0, skews, d1, dir1, skews0=None):
    """t0, tau, xc of one condition from the units' two transients.

    d0, dir0: each unit's delay (ps, nan if unresolved) and direction at applied skew skews0
    (ps; zero if not given);
    skews, d1, dir1: its applied skew (ps, > 0) in the second transient and what it did there.
    Each unit's s0 follows from the first transient through the law; the law then predicts the
    second; t0, tau, xc minimise the squared differences (delays in ps), with one t0 for all
    units. Each unit's balance skew s0 is then solved from its two delays with its own t0
    (pair_skews). Returns a dict with the parameters, s0 and t0u of each unit (s0_common: from the
    first transient with the common t0), the residuals of the common fit and the distances that it
    spans."""
    d0, dir0, skews, d1, dir1 = (np.asarray(a, dtype=float) for a in (d0, dir0, skews, d1, dir1))
    skews0 = np.zeros_like(d0) if skews0 is None else np.asarray(skews0, dtype=float)
    ok1 = ~np.isnan(d1)
    res0 = ~np.isnan(d0)
    if ok1.sum() < 8 or res0.sum() < 8:
        raise ValueError("fewer than 8 units resolved in a transient: no fit")
    dmin = np.nanmin(np.concatenate([d0, d1]))

    def cost(p):
        if not (-5.0 < p[1] < 10.0 and -5.0 < p[2] < 10.0):
            return 1e12
        t0, tau, xc = p[0], math.exp(p[1]), math.exp(p[2])
        if t0 >= np.nanmin(d0[res0]) - 0.5 or t0 >= np.nanmin(d1[ok1]) - 0.5:
            return 1e12
        if not 1.0 <= xc <= 1000.0:
            return 1e12
        s0 = unit_skews(d0, dir0, t0, tau, xc, skews0)
        x = np.abs(skews - s0)
        pred = delay(np.maximum(x, 1e-9), t0, tau, xc)
        wrong = (np.sign(skews - s0) != dir1) & ok1 & (x > 1e-3)
        r = (d1 - pred)[ok1]
        return float(np.sum(r * r) + 1e6 * np.sum(wrong))

    best = None
    for tau0 in (60.0, 120.0, 200.0):
        for xc0 in (5.0, 30.0, 300.0):
            p, v = nelder_mead(cost, [dmin - 40.0, math.log(tau0), math.log(xc0)], [20.0, 0.3, 0.5])
            if best is None or v < best[1]:
                best = (p, v)
    p, v = best
    t0, tau, xc = float(p[0]), math.exp(p[1]), math.exp(p[2])
    s0 = unit_skews(d0, dir0, t0, tau, xc, skews0)
    x1 = np.abs(skews - s0)
    r = (d1 - delay(np.maximum(x1, 1e-9), t0, tau, xc))[ok1]
    x0 = np.abs((s0 - skews0)[res0])
    # then each unit on its own: its t0 from both transients (tau and xc from the fit above)
    s0, t0u = pair_skews(d0, dir0, skews0, d1, dir1, skews, tau, xc)
    return {"t0": t0, "tau": tau, "xc": xc, "s0": s0, "t0u": t0u, "s0_common": unit_skews(d0, dir0, t0, tau, xc, skews0),
            "t0_sd": float(np.nanstd(t0u, ddof=1)), "resid": r,
            "rms": float(np.sqrt(np.mean(r * r))), "wrong": int(round(v // 1e6)) if v >= 1e6 else 0,
            "x_min": float(min(x0.min(), x1[ok1].min())), "x_max": float(max(x0.max(), x1[ok1].max()))}
