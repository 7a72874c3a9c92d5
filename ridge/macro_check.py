"""Whole-macro function check: RND against the parity of the 128 latches, OBS against the latch
that SEL names, cycle by cycle.

Reads the file that benches/macro.sp writes with wrdata (macro_waves.txt, one header line of vector
names, then time and values on a 10 ns grid) from $SIGNOFF_DIR, or from the path given. For each
falling CLK edge k (the sampling edge, Ridge architecture, Design decisions: Sampling):

  state_i(k)  = sign of v(q_i) - v(qb_i) of latch i, 10 ns before the edge (1 if Q is high)
  parity(k)   = XOR of state_i(k) over the 128 latches
  rnd(k)      = logic level of RND 50 ns after the edge (the flip-flop's output for edge k)
  obs(k)      = logic level of OBS 50 ns after the edge
  addr(k)     = SEL[6:0] 10 ns before the edge; bank = addr >> 4, latch = addr & 15

Printed figures, over the cycles after the first:
  bit_errors  cycles with rnd(k) != parity(k), or with a latch unresolved (|q - qb| below half the
              island) or RND between 20% and 80% of VDD
  toggles     cycles with parity(k) != parity(k-1)
  obs_errors  cycles with obs(k) != state of the addressed latch (or OBS undefined)
  seconds_per_clock  wall time of the transient over the number of clocks (time stamps
              macro_t0.txt and macro_t1.txt, touched by the deck before and after the run)
A missing, truncated or garbled file exits non-zero and prints no figure.
"""
import os
import sys

BANKS, PER_BANK = 8, 16
T_BEFORE = 10e-9     # latch states and SEL are read this long before the sampling edge
T_AFTER = 50e-9      # RND and OBS are read this long after it
CYCLES = 40


class WaveError(Exception):
    pass


def _name(raw):
    n = raw.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        n = n[2:-1]
    return n


def read_waves(path):
    """Return (names, columns) from a wrdata file with a header line."""
    try:
        with open(path) as f:
            lines = [ln for ln in f if ln.strip()]
    except OSError as e:
        raise WaveError(f"cannot read {path}: {e}")
    if len(lines) < 3:
        raise WaveError(f"{path}: no data")
    names = [_name(t) for t in lines[0].split()]
    cols = [[] for _ in names]
    for n, ln in enumerate(lines[1:], start=2):
        toks = ln.split()
        if len(toks) != len(names):
            raise WaveError(f"{path}:{n}: {len(toks)} values for {len(names)} names")
        try:
            vals = [float(t) for t in toks]
        except ValueError:
            raise WaveError(f"{path}:{n}: not a number")
        for c, v in zip(cols, vals):
            c.append(v)
    t = cols[0]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise WaveError(f"{path}: time does not increase")
    return names, cols


def _at(t, y, when):
    """Linear interpolation of y at time when (inside the record)."""
    if when < t[0] or when > t[-1]:
        raise WaveError(f"time {when:g} outside the record ({t[0]:g} .. {t[-1]:g})")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def falling_edges(t, clk, vdd):
    """Times at which clk falls through vdd/2 (linear interpolation)."""
    edges = []
    for i in range(1, len(t)):
        th = vdd[i] / 2
        if clk[i - 1] >= th > clk[i]:
            f = (clk[i - 1] - th) / (clk[i - 1] - clk[i])
            edges.append(t[i - 1] + f * (t[i] - t[i - 1]))
    return edges


def check(path, cycles=CYCLES):
    names, cols = read_waves(path)
    col = dict(zip(names, cols))
    need = ["clk", "vdd", "rnd", "obs", "xdut.visl"] + [f"sel{b}" for b in range(7)]
    need += [f"d{b}_{i}" for b in range(BANKS) for i in range(PER_BANK)]
    missing = [n for n in need if n not in col]
    if missing:
        raise WaveError(f"{path}: missing vectors {missing[:4]}{'...' if len(missing) > 4 else ''}")
    t = cols[0]
    edges = falling_edges(t, col["clk"], col["vdd"])
    if len(edges) != cycles:
        raise WaveError(f"{path}: {len(edges)} falling clock edges, {cycles} expected (truncated?)")
    if edges[-1] + T_AFTER > t[-1]:
        raise WaveError(f"{path}: record ends before the last sample point")

    parity, states, rnd, obs, addr, bad = [], [], [], [], [], []
    for te in edges:
        tb, ta = te - T_BEFORE, te + T_AFTER
        visl = _at(t, col["xdut.visl"], tb)
        vdd = _at(t, col["vdd"], ta)
        st, p, unresolved = {}, 0, 0
        for b in range(BANKS):
            for i in range(PER_BANK):
                d = _at(t, col[f"d{b}_{i}"], tb)
                if abs(d) < 0.5 * visl:
                    unresolved += 1
                s = 1 if d > 0 else 0
                st[(b, i)] = s
                p ^= s
        a = 0
        for bit in range(7):
            if _at(t, col[f"sel{bit}"], tb) > _at(t, col["vdd"], tb) / 2:
                a |= 1 << bit
        r = _at(t, col["rnd"], ta)
        o = _at(t, col["obs"], ta)
        rnd.append(None if 0.2 * vdd < r < 0.8 * vdd else int(r > vdd / 2))
        obs.append(None if 0.2 * vdd < o < 0.8 * vdd else int(o > vdd / 2))
        parity.append(p)
        states.append(st)
        addr.append(a)
        bad.append(unresolved)

    bit_errors = toggles = obs_errors = 0
    for k in range(1, cycles):
        if bad[k] or rnd[k] is None or rnd[k] != parity[k]:
            bit_errors += 1
        if parity[k] != parity[k - 1]:
            toggles += 1
        sel = states[k][(addr[k] >> 4, addr[k] & 15)]
        if obs[k] is None or obs[k] != sel:
            obs_errors += 1
    changing = sum(1 for key in states[0]
                   if len({states[k][key] for k in range(1, cycles)}) > 1)
    return {
        "bit_errors": bit_errors,
        "toggles": toggles,
        "obs_errors": obs_errors,
        "cycles_checked": cycles - 1,
        "unresolved": sum(bad[1:]),
        "latches_changing": changing,
        "obs_banks": len({a >> 4 for a in addr[1:]}),
        "obs_latches": len({a & 15 for a in addr[1:]}),
    }


def wall_seconds(folder):
    """Wall time of the transient: the deck touches macro_t0.txt before it and macro_t1.txt after
    it; the difference of their modification times, or None if either is missing."""
    try:
        t0 = os.path.getmtime(os.path.join(folder, "macro_t0.txt"))
        t1 = os.path.getmtime(os.path.join(folder, "macro_t1.txt"))
    except OSError:
        return None
    return t1 - t0 if t1 >= t0 else None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("macro_check: no file given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        path = os.path.join(folder, "macro_waves.txt")
    try:
        fig = check(path)
    except WaveError as e:
        print(f"macro_check: {e}", file=sys.stderr)
        return 2
    for k, v in fig.items():
        print(f"{k} = {v}")
    sec = wall_seconds(os.path.dirname(os.path.abspath(path)))
    if sec is None:
        print("macro_check: no time stamps, seconds_per_clock not measured", file=sys.stderr)
    else:
        print(f"seconds_per_clock = {sec / CYCLES:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
