"""Probit fit of a latch's S-curve: the noise as skew (sigma_n) from counted decisions.

Reads the lines `scurve <skew, ps> <ones> <decided>` from a run.log: counts at a few skews, or one
line a decision (<ones> 0 or 1, <decided> 1), as benches/recorded/scurve.sp echoes them (skews
relative to the latch's balance skew with the noise off), and fits

    P(one | s) = Phi((mu - s) / sigma)

by maximum likelihood over the binomial counts (Newton steps on mu and ln sigma, from a least-squares
start on the probits of the inner points). It prints

    probit_mu_ps, probit_sigma_ps     the fit (ps), with their standard errors (_se_ps, from the
                                      observed information)
    probit_range_lo_ps, _hi_ps        the skews fitted (the range the figure holds on)
    probit_resid_K                    the Pearson residual (K - sum n p) / sqrt(sum n p (1 - p)) of
                                      bin K: the lines sorted by skew in seven bins of equal count
                                      of lines (a line a bin where there are seven or fewer)
    probit_chi2, probit_dof, probit_p the sum of squared residuals, its degrees of freedom and its
                                      upper tail probability
    probit_over_static                sigma over the bench's sig_static_ps, where it printed one
    probit_over_method                sigma over the bench's sig_method_ps (the balance bench's
                                      sigma_n for that latch and that run's noise with the static
                                      evaluate part; the bench now takes both parts by the
                                      integral, sig_h_ps), where it printed one

and the fit holds only if at least three bins are inside (0 < K < N), every |residual| <= 3 and
probit_p >= 0.01; otherwise, or for a log that does not parse, it prints no figure and exits
non-zero. Usage: python3 -m ridge.probit [RUN.LOG]   (default: $SIGNOFF_DIR/run.log)
"""
import math
import os
import re
import sys

MIN_INNER = 3
MAX_RESID = 3.0
MIN_P = 0.01
BINS = 7

_LINE = re.compile(r"^\s*scurve\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_STATIC = re.compile(r"^\s*sig_static_ps\s*=\s*(\S+)\s*$")
_METHOD = re.compile(r"^\s*sig_method_ps\s*=\s*(\S+)\s*$")


class ProbitError(Exception):
    pass


def phi(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def pdf(x):
    return math.exp(-0.5 * x * x) / math.sqrt(2.0 * math.pi)


def probit(p):
    """Inverse of phi by bisection (|x| < 10)."""
    lo, hi = -10.0, 10.0
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if phi(mid) < p:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def parse(text):
    """[(skew_ps, ones, n)] and sig_static_ps (or None) from a run.log's text."""
    points, static = [], None
    for line in text.splitlines():
        m = _LINE.match(line)
        if m:
            try:
                s, k, n = float(m.group(1)), float(m.group(2)), float(m.group(3))
            except ValueError as e:
                raise ProbitError(f"not a number: {line.strip()}") from e
            if not (math.isfinite(s) and k == int(k) and n == int(n) and 0 <= k <= n and n > 0):
                raise ProbitError(f"not a count: {line.strip()}")
            points.append((s, int(k), int(n)))
            continue
        m = _STATIC.match(line)
        if m:
            try:
                static = float(m.group(1))
            except ValueError as e:
                raise ProbitError(f"not a number: {line.strip()}") from e
    if not points:
        raise ProbitError("no scurve lines")
    return points, static


def parse_method(text):
    """sig_method_ps from a run.log's text, or None where it printed none."""
    for line in text.splitlines():
        m = _METHOD.match(line)
        if m:
            try:
                return float(m.group(1))
            except ValueError as e:
                raise ProbitError(f"not a number: {line.strip()}") from e
    return None


def loglik(points, mu, sigma):
    total = 0.0
    for s, k, n in points:
        p = min(max(phi((mu - s) / sigma), 1e-300), 1.0 - 1e-16)
        total += k * math.log(p) + (n - k) * math.log1p(-p)
    return total


def _grad_hess(points, mu, lsig):
    """Gradient and Hessian of the log-likelihood in (mu, ln sigma), by central differences of
    the analytic gradient."""
    def grad(m, ls):
        sig = math.exp(ls)
        gm = gl = 0.0
        for s, k, n in points:
            z = (m - s) / sig
            p = min(max(phi(z), 1e-300), 1.0 - 1e-16)
            w = pdf(z) * (k / p - (n - k) / (1.0 - p))
            gm += w / sig
            gl += -w * z
        return gm, gl

    g = grad(mu, lsig)
    hm, hl = 1e-6 * math.exp(lsig), 1e-6
    a = grad(mu + hm, lsig)
    b = grad(mu - hm, lsig)
    c = grad(mu, lsig + hl)
    d = grad(mu, lsig - hl)
    hmm = (a[0] - b[0]) / (2 * hm)
    hml = 0.5 * ((a[1] - b[1]) / (2 * hm) + (c[0] - d[0]) / (2 * hl))
    hll = (c[1] - d[1]) / (2 * hl)
    return g, ((hmm, hml), (hml, hll))


def start(points):
    """Least-squares line through the probits of the inner bins: z = (mu - s) / sigma."""
    inner = []
    for g in bins(points):
        k, n = sum(k for _, k, _ in g), sum(n for _, _, n in g)
        if 0 < k < n:
            inner.append((sum(s * m for s, _, m in g) / n, probit(k / n)))
    if len(inner) < 2:
        raise ProbitError("fewer than two points inside (0 < k < n)")
    ms = sum(s for s, _ in inner) / len(inner)
    mz = sum(z for _, z in inner) / len(inner)
    sxx = sum((s - ms) ** 2 for s, _ in inner)
    sxz = sum((s - ms) * (z - mz) for s, z in inner)
    if sxx <= 0 or sxz >= 0:
        raise ProbitError("the inner points do not fall with skew")
    slope = sxz / sxx
    sigma = -1.0 / slope
    return ms + mz * sigma, sigma


def fit(points):
    """Maximum-likelihood (mu, sigma) and their standard errors."""
    mu, sigma = start(points)
    lsig = math.log(sigma)
    ll = loglik(points, mu, sigma)
    for _ in range(200):
        g, h = _grad_hess(points, mu, lsig)
        det = h[0][0] * h[1][1] - h[0][1] * h[1][0]
        if det == 0:
            raise ProbitError("singular information")
        dm = -(h[1][1] * g[0] - h[0][1] * g[1]) / det
        dl = -(-h[1][0] * g[0] + h[0][0] * g[1]) / det
        step = 1.0
        while step > 1e-6:
            nm, nl = mu + step * dm, lsig + step * dl
            nll = loglik(points, nm, math.exp(nl))
            if nll >= ll - 1e-12:
                break
            step *= 0.5
        mu, lsig, old, ll = nm, nl, ll, nll
        if abs(dm * step) < 1e-12 * max(1.0, abs(mu)) and abs(dl * step) < 1e-10:
            break
    else:
        raise ProbitError("the fit did not converge")
    sigma = math.exp(lsig)
    _, h = _grad_hess(points, mu, lsig)
    det = h[0][0] * h[1][1] - h[0][1] * h[1][0]
    if det <= 0 or h[0][0] >= 0:
        raise ProbitError("the likelihood has no maximum here")
    var_mu = -h[1][1] / det
    var_ls = -h[0][0] / det
    return mu, sigma, math.sqrt(var_mu), sigma * math.sqrt(var_ls)


def chi2_upper(x, dof):
    """P(chi2 with dof degrees of freedom > x): the regularised upper incomplete gamma."""
    a, x = 0.5 * dof, 0.5 * x
    if x <= 0:
        return 1.0
    if x < a + 1:
        term = total = 1.0 / a
        ap = a
        for _ in range(1000):
            ap += 1
            term *= x / ap
            total += term
            if abs(term) < 1e-15 * abs(total):
                break
        return max(0.0, 1.0 - total * math.exp(-x + a * math.log(x) - math.lgamma(a)))
    # continued fraction (Lentz)
    b = x + 1 - a
    c = 1.0 / 1e-300
    d = 1.0 / b
    h = d
    for i in range(1, 1000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = 1e-300 if abs(d) < 1e-300 else d
        c = b + an / c
        c = 1e-300 if abs(c) < 1e-300 else c
        d = 1.0 / d
        h *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return math.exp(-x + a * math.log(x) - math.lgamma(a)) * h


def bins(points):
    """The lines sorted by skew, in at most BINS groups of (nearly) equal count of lines."""
    pts = sorted(points)
    nb = min(BINS, len(pts))
    edges = [round(i * len(pts) / nb) for i in range(nb + 1)]
    return [pts[edges[i]:edges[i + 1]] for i in range(nb)]


def judge(points, static=None, method=None):
    """The figures (name -> value), or ProbitError where the model does not hold."""
    groups = bins(points)
    if len(groups) < MIN_INNER + 2:
        raise ProbitError(f"{len(groups)} bins: at least {MIN_INNER + 2} wanted")
    inner = sum(1 for g in groups if 0 < sum(k for _, k, _ in g) < sum(n for _, _, n in g))
    if inner < MIN_INNER:
        raise ProbitError(f"{inner} bins inside (0 < K < N): at least {MIN_INNER} wanted")
    mu, sigma, se_mu, se_sigma = fit(points)
    fig = {"probit_mu_ps": mu, "probit_sigma_ps": sigma,
           "probit_mu_se_ps": se_mu, "probit_sigma_se_ps": se_sigma,
           "probit_range_lo_ps": min(s for s, _, _ in points),
           "probit_range_hi_ps": max(s for s, _, _ in points),
           "probit_decisions": sum(n for _, _, n in points)}
    chi2 = 0.0
    for i, g in enumerate(groups):
        k = sum(k for _, k, _ in g)
        e = v = 0.0
        for s, _, n in g:
            p = phi((mu - s) / sigma)
            e += n * p
            v += n * p * (1 - p)
        r = (k - e) / math.sqrt(max(v, 1e-300))
        fig[f"probit_resid_{i}"] = r
        chi2 += r * r
    dof = len(groups) - 2
    fig["probit_chi2"] = chi2
    fig["probit_dof"] = dof
    fig["probit_p"] = chi2_upper(chi2, dof)
    worst = max(abs(fig[f"probit_resid_{i}"]) for i in range(len(groups)))
    if worst > MAX_RESID:
        raise ProbitError(f"a residual of {worst:.2f} (over {MAX_RESID}): the probit does not hold")
    if fig["probit_p"] < MIN_P:
        raise ProbitError(f"chi2 {chi2:.2f} on {dof} dof (p = {fig['probit_p']:.3g}): the probit does not hold")
    if static is not None and static > 0:
        fig["probit_over_static"] = sigma / static
    if method is not None and method > 0:
        fig["probit_over_method"] = sigma / method
    return fig


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as f:
            text = f.read()
        points, static = parse(text)
        fig = judge(points, static, parse_method(text))
    except (OSError, ProbitError) as e:
        print(f"probit: {e}; no figures", file=sys.stderr)
        return 1
    for g in bins(points):
        print(f"probit: skews {g[0][0]:+.4f} to {g[-1][0]:+.4f} ps: "
              f"{sum(k for _, k, _ in g)} of {sum(n for _, _, n in g)} ones")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
