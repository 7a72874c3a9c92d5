"""Mismatch characterisation of the latch units: balance skews at the 8 island codes.

Reads the run folders that `make mismatch` leaves (signoff sim of the array_skew bench with mismatch
samples, swept over the island voltage of each code and over temperature), one folder a run, named
by signoff from the corner and the swept settings, e.g. tt_brk_6e-11_temp_-20_visl_0.95_sample_2
(temp and visl must be there; sample N is the mismatch draw), each holding run.log with the lines
`skew_ps_0 = ...` to `skew_ps_15 = ...` that the bench echoes: the balance skew of each of the 16
units of one array. Unit u of sample N is the same unit at every code and temperature (a run keeps
its sample's mismatch draw), so its skews form one vector over the 8 codes (F2: never code by code).

For each corner and temperature it prints, over all units (16 a sample):
  sigma_s_ps_cK     standard deviation of the balance skew at code K (sample standard deviation)
  mean_s_ps_cK      mean balance skew at code K
  corr_adj_min      the lowest Pearson correlation between the skews at codes K and K+1
  corr_adj_K        each adjacent-code correlation
and, where a noise figure is given (--sigma-n-ps CORNER:T=VALUE, the noise as skew from the balance
bench at that corner and temperature), sigma_s_over_n_cK and its largest value.

Code K is read from the island voltage: K = round((V - 0.95 V) / 35.7 mV), and V must lie within
5 mV of that code's value. A folder that does not parse, a run.log with a unit missing or a value
that is not a number, fewer than two units, or a condition with codes missing, exits non-zero and
prints no figure.
"""
import math
import os
import re
import sys

UNITS = 16
CODES = 8
V0, STEP = 0.95, 0.0357
MIN_UNITS = 2

_LINE = re.compile(r"^skew_ps_(\d+)\s*=\s*(\S+)\s*$")


class MismatchError(Exception):
    pass


def parse_folder(name):
    """(corner, sample, temp, code) from a run folder's name."""
    parts = name.split("_")
    if len(parts) % 2 == 0 or not re.match(r"^[a-z]+$", parts[0]):
        raise MismatchError(f"{name}: not a run folder of the sweep")
    settings = dict(zip(parts[1::2], parts[2::2]))
    try:
        visl = float(settings["visl"])
        temp = float(settings["temp"])
        sample = int(settings.get("sample", "0"))
    except (KeyError, ValueError):
        raise MismatchError(f"{name}: not a run folder of the sweep (temp and visl wanted)") from None
    code = round((visl - V0) / STEP)
    if not 0 <= code < CODES or abs(visl - (V0 + code * STEP)) > 0.005:
        raise MismatchError(f"{name}: island voltage {visl} V is no code's")
    return parts[0], sample, temp, code


def read_skews(path):
    """The 16 units' skews (ps) from one run.log."""
    vals = {}
    with open(path) as f:
        for line in f:
            m = _LINE.match(line.strip())
            if m:
                i = int(m.group(1))
                try:
                    v = float(m.group(2))
                except ValueError:
                    raise MismatchError(f"{path}: skew_ps_{i} is not a number") from None
                if not math.isfinite(v):
                    raise MismatchError(f"{path}: skew_ps_{i} is not finite")
                vals[i] = v
    missing = [i for i in range(UNITS) if i not in vals]
    if missing:
        raise MismatchError(f"{path}: units {missing} have no skew")
    return [vals[i] for i in range(UNITS)]


def collect(root):
    """{(corner, temp): {code: {(sample, unit): skew}}} from every run folder under root."""
    data = {}
    found = 0
    for dirpath, _dirs, files in os.walk(root):
        if "run.log" not in files:
            continue
        corner, sample, temp, code = parse_folder(os.path.basename(dirpath))
        skews = read_skews(os.path.join(dirpath, "run.log"))
        cell = data.setdefault((corner, temp), {}).setdefault(code, {})
        for u, s in enumerate(skews):
            cell[(sample, u)] = s
        found += 1
    if not found:
        raise MismatchError(f"{root}: no run folders")
    return data


def mean(xs):
    return sum(xs) / len(xs)


def stdev(xs):
    m = mean(xs)
    return math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def pearson(xs, ys):
    mx, my = mean(xs), mean(ys)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    sxx = sum((x - mx) ** 2 for x in xs)
    syy = sum((y - my) ** 2 for y in ys)
    if sxx == 0 or syy == 0:
        raise MismatchError("a code's skews do not vary: no correlation")
    return sxy / math.sqrt(sxx * syy)


def summarise(by_code):
    """Figures of one corner and temperature from {code: {unit: skew}}."""
    missing = [k for k in range(CODES) if k not in by_code]
    if missing:
        raise MismatchError(f"codes {missing} were not run")
    units = sorted(by_code[0])
    for k in range(CODES):
        if sorted(by_code[k]) != units:
            raise MismatchError(f"code {k} has other units than code 0")
    if len(units) < MIN_UNITS:
        raise MismatchError(f"{len(units)} unit(s): too few for a spread")
    vec = {k: [by_code[k][u] for u in units] for k in range(CODES)}
    out = {"units": len(units)}
    for k in range(CODES):
        out[f"sigma_s_ps_c{k}"] = stdev(vec[k])
        out[f"mean_s_ps_c{k}"] = mean(vec[k])
    corrs = [pearson(vec[k], vec[k + 1]) for k in range(CODES - 1)]
    for k, c in enumerate(corrs):
        out[f"corr_adj_{k}"] = c
    out["corr_adj_min"] = min(corrs)
    return out


def parse_sigma_n(items):
    """{(corner, temp): sigma_n_ps} from CORNER:T=VALUE strings."""
    out = {}
    for it in items:
        m = re.match(r"^([a-z]+):(-?[0-9.]+)=([0-9.eE+-]+)$", it)
        if not m:
            raise MismatchError(f"--sigma-n-ps {it}: want CORNER:T=VALUE")
        v = float(m.group(3))
        if not v > 0:
            raise MismatchError(f"--sigma-n-ps {it}: sigma_n must be positive")
        out[(m.group(1), float(m.group(2)))] = v
    return out


def report(root, sigma_n=()):
    data = collect(root)
    sn = parse_sigma_n(sigma_n)
    lines = []
    for (corner, temp) in sorted(data):
        fig = summarise(data[(corner, temp)])
        tag = f"{corner} {temp:g} C"
        lines.append(f"# {tag}: {fig['units']} units")
        for k in range(CODES):
            lines.append(f"{tag} sigma_s_ps_c{k} = {fig[f'sigma_s_ps_c{k}']:.4f}   "
                         f"mean_s_ps_c{k} = {fig[f'mean_s_ps_c{k}']:.4f}")
        for k in range(CODES - 1):
            lines.append(f"{tag} corr_adj_{k} = {fig[f'corr_adj_{k}']:.4f}")
        lines.append(f"{tag} corr_adj_min = {fig['corr_adj_min']:.4f}")
        if (corner, temp) in sn:
            ratios = [fig[f"sigma_s_ps_c{k}"] / sn[(corner, temp)] for k in range(CODES)]
            for k, r in enumerate(ratios):
                lines.append(f"{tag} sigma_s_over_n_c{k} = {r:.3f}")
            lines.append(f"{tag} sigma_s_over_n_max = {max(ratios):.3f}")
    return lines


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("root", help="folder holding the sweep's run folders")
    ap.add_argument("--sigma-n-ps", action="append", default=[],
                    help="CORNER:T=VALUE, the noise as skew (ps) at that corner and temperature")
    args = ap.parse_args(argv)
    try:
        lines = report(args.root, args.sigma_n_ps)
    except (MismatchError, OSError) as e:
        print(f"mismatch: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
