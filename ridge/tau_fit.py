"""Tau of the eight-bank run with the test unit's balance skew left free.

The eight-bank tau run (benches/recorded/tau8.sp, `make tau8`) clocks its test latches at skews
s0 + d (d = 0.01, 0.02, 0.05, 0.1, 0.2, 0.3 ps, then 1 and 10 ps), s0 being the one-bank tau bench's
balance skew. On the regulator the island and the bank edge differ from that bench's, so the test
unit's own balance point s_b is not s0, and the deck's local slopes (referred to s0) find no
plateau. Near balance the resolution delay is

    delay(s) = a - tau * ln(s - s_b)

(small-signal regeneration from an initial imbalance proportional to s - s_b). This script fits a,
tau and s_b to the six small skews by least squares (s_b on a grid of 1 fs below the smallest skew,
a and tau linear at each), then prints the fit's range, its residuals, and the five local slopes
referred to s_b with their spread; tau_fit_ps is printed only where that spread is at most 3% (the
plateau rule of the tau bench). The 1 and 10 ps points are out of the small-signal range and are
printed beside it only.

    python3 -m ridge.tau_fit RUN_LOG

Reads the lines `dl_ps_K = ...` (K = 0..7) that the deck prints; a missing or unparsed line exits
non-zero with no figure. Python standard library only.
"""
import math
import re
import sys

DS_PS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 1, 10)   # as benches/gen/make_tau_inc.py writes them
SMALL = 6
SPREAD_MAX_PCT = 3.0


def read_delays(text):
    out = []
    for k in range(len(DS_PS)):
        m = re.search(rf"^dl_ps_{k}\s*=\s*(\S+)\s*$", text, re.M)
        if not m:
            raise ValueError(f"dl_ps_{k} missing")
        out.append(float(m.group(1)))
    return out


def fit_line(xs, ys):
    """Least squares y = a + b x: (a, b)."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    b = sxy / sxx
    return my - b * mx, b


def fit(ds, dl, step=0.001, lowest=-1.0):
    """(s_b, a, tau, residuals) of delay = a - tau ln(d - s_b), s_b on a grid below min(ds)."""
    best = None
    sb = min(ds) - step
    while sb >= lowest:
        xs = [-math.log(d - sb) for d in ds]
        a, tau = fit_line(xs, dl)
        res = [y - (a + tau * x) for x, y in zip(xs, dl)]
        ss = sum(r * r for r in res)
        if best is None or ss < best[0]:
            best = (ss, sb, a, tau, res)
        sb -= step
    _, sb, a, tau, res = best
    return sb, a, tau, res


def local_slopes(ds, dl, sb):
    return [(dl[i] - dl[i + 1]) / math.log((ds[i + 1] - sb) / (ds[i] - sb)) for i in range(len(ds) - 1)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ridge.tau_fit RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            dl = read_delays(f.read())
    except (OSError, ValueError) as e:
        print(f"tau_fit: {e}: no figure", file=sys.stderr)
        return 1
    ds, ys = list(DS_PS[:SMALL]), dl[:SMALL]
    sb, a, tau, res = fit(ds, ys)
    slopes = local_slopes(ds, ys, sb)
    spread = 100 * (max(slopes) - min(slopes)) / (sum(slopes) / len(slopes))
    print(f"balance_from_s0_ps = {sb:.4f}")
    print(f"fit_range_ps = {ds[0] - sb:.4f}..{ds[-1] - sb:.4f} above the fitted balance point")
    print("residuals_ps = " + " ".join(f"{r:.3f}" for r in res))
    print("local_slopes_ps = " + " ".join(f"{s:.2f}" for s in slopes))
    print(f"plateau_spread_pct = {spread:.2f}")
    print("large_skew_delays_ps = " + " ".join(f"{d:g}:{y:.1f}" for d, y in zip(DS_PS[SMALL:], dl[SMALL:])))
    if spread > SPREAD_MAX_PCT:
        print("tau_fit: the local slopes spread by more than 3%: no tau_fit_ps")
        return 1
    print(f"tau_fit_ps = {tau:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
