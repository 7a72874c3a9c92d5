"""Ridge datasheet plots: a generator of small PNGs (about 600 x 400 px) for the datasheet.

Every PNG it writes is generated: its caption and its PNG text say so, name this script, the data's
label (schematic, extracted or model) and the run folders it was read from. Nothing here simulates:
it reads the run folders that `signoff sim` or `signoff run` leaves, one folder a run,

    ROOT/spec/BENCH/CORNER/run.log      the "name = value" lines the deck printed
    ROOT/spec/BENCH/CORNER/*.dat        the curves the deck wrote with wrdata (header line first)
    ROOT/spec/BENCH/CORNER/cells.spice  the cells signoff gave the run (an extracted cell says so)

where ROOT is the folder of `signoff sim CONFIG BENCH --out ROOT`, or build/signoff/ridge after
`signoff run signoff/ridge.toml`. Several roots may be given (one a bench, say); a run found in two
of them is an error. Plots:

    island    VISL against the trim code 0..7, no load, at each corner (island bench: visl_code_mv_K)
    psrr      rejection of VDDA at the island against frequency, each corner and case (psrr_CASE.dat)
    loop      loop gain and phase against frequency, each corner and case (loop_CASE.dat)
    tau       tau against code and temperature (the entropy command's entropy.json, both samples)
    entropy   the 100 model dies' min-entropy after trim at each corner and sample (entropy.json)

A missing run folder, file or figure, a garbled line, or a figure printed twice with two values
stops the script with an error that names the file (exit 1); no PNG is written for that plot.

    python3 docs/plots/make_plots.py build/signoff/ridge                 # after a whole sign-off run
    python3 docs/plots/make_plots.py ROOT1 ROOT2 --corners tt --out DIR  # scratch runs, tt only

matplotlib is imported by this script only, and only when a plot is drawn.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

GENERATOR = "docs/plots/make_plots.py"
CORNERS = ("tt", "ss", "ff")
CASES = ("0l", "0h", "7l", "7h")  # code 0 / 7, light / heavy island load (psrr and loop benches)
CASE_WORDS = {"0l": "code 0, light", "0h": "code 0, heavy", "7l": "code 7, light", "7h": "code 7, heavy"}
CASE_STYLE = {"0l": "-", "0h": "--", "7l": ":", "7h": "-."}
CORNER_COLOUR = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
BUILT = ("island", "psrr", "loop", "tau", "entropy")
ENTROPY_BENCH = "entropy"  # the bench (command) whose run folders hold entropy.json, one a corner
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class PlotError(Exception):
    """A run folder, file or figure that the plots need is missing or cannot be read."""


# --- readers -------------------------------------------------------------------------------------

def run_folder(roots, bench, corner):
    """The one folder ROOT/spec/BENCH/CORNER among the roots; none, or two, is an error."""
    found = [Path(r) / "spec" / bench / corner for r in roots]
    found = [f for f in found if f.is_dir()]
    if not found:
        tried = ", ".join(str(Path(r) / "spec" / bench / corner) for r in roots)
        raise PlotError(f"no run folder of bench {bench} at {corner}: {tried} not found")
    if len(found) > 1:
        raise PlotError(f"bench {bench} at {corner} has two run folders: {found[0]} and {found[1]}")
    return found[0]


def read_figures(folder):
    """The "name = value" lines of FOLDER/run.log as a dict of floats; a name printed with two
    different values is an error, since no plot could say which one it shows."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PlotError(f"{log}: not found")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE_LINE.match(line)
        if not m or not NUMBER.match(m.group(2)):
            continue
        name, value = m.group(1), float(m.group(2))
        if name in figures and figures[name] != value:
            raise PlotError(f"{log}: {name} printed twice, {figures[name]} and {value}")
        figures[name] = value
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise PlotError(f"{where}: figure {name} not printed")
    value = figures[name]
    if not math.isfinite(value):
        raise PlotError(f"{where}: figure {name} = {value}")
    return value


def read_curve(path, columns):
    """A wrdata file with a header line (wr_vecnames, wr_singlescale): {column: [values]} for the
    columns asked, the first being the scale. At least two rows, every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: not found")
    lines = [l.split() for l in path.read_text(errors="replace").splitlines() if l.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    head, rows = lines[0], lines[1:]
    missing = [c for c in columns if c not in head]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (header: {' '.join(head)})")
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    data = {c: [] for c in columns}
    for n, row in enumerate(rows, start=2):
        if len(row) != len(head):
            raise PlotError(f"{path}: line {n} has {len(row)} values, the header {len(head)}")
        for c in columns:
            text = row[head.index(c)]
            if not NUMBER.match(text) or not math.isfinite(float(text)):
                raise PlotError(f"{path}: line {n}: {c} = {text} is not a number")
            data[c].append(float(text))
    return data


def label(folder):
    """schematic or extracted: extracted if signoff gave the run any cell from its layout (the
    drawn ridge_array16), as the README's results table labels a run."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: not found (the run's label cannot be told)")
    # signoff heads each extracted cell's netlist with "* CELL, extracted by TOOL"
    extracted = re.search(r"(?m)^\* \w+, extracted by \w+", cells.read_text(errors="replace"))
    return "extracted" if extracted else "schematic"


def island_curve(folder):
    """VISL in volts at codes 0..7, no load, from the island bench's visl_code_mv_K lines."""
    figs = read_figures(folder)
    return [figure(figs, f"visl_code_mv_{k}", Path(folder) / "run.log") / 1000 for k in range(8)]


def read_entropy_json(roots, corner):
    """The entropy command's entropy.json in its run folder CORNER (e.g. tt_sample_1), as parsed
    JSON; a missing or garbled file is an error that names it."""
    folder = run_folder(roots, ENTROPY_BENCH, corner)
    path = folder / "entropy.json"
    if not path.is_file():
        raise PlotError(f"{path}: not found")
    try:
        return json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: not JSON ({error})") from None


# --- drawing -------------------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def _labels(folders):
    """'extracted', or 'extracted (tt, ss), schematic (ff)' where they differ."""
    seen = {}
    for corner, folder in folders.items():
        seen.setdefault(label(folder), []).append(corner)
    if len(seen) == 1:
        return next(iter(seen))
    return ", ".join(f"{k} ({', '.join(v)})" for k, v in seen.items())


def _source(folders):
    """The run folders as one phrase: ROOT/spec/BENCH/{tt,ss,ff} where they share a parent."""
    parents = {str(f.parent) for f in folders.values()}
    if len(parents) == 1:
        return f"{parents.pop()}/{{{','.join(folders)}}}"
    return "; ".join(str(f) for f in folders.values())


def _save(plt, fig, out, name, caption):
    fig.text(0.01, 0.01, caption, fontsize=6, va="bottom", ha="left", wrap=True)
    path = Path(out) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100, metadata={"Software": None, "Description": caption})
    plt.close(fig)
    return path


def plot_island(roots, corners, out):
    plt = _pyplot()
    folders = {c: run_folder(roots, "island", c) for c in corners}
    codes = list(range(8))
    curves = {c: island_curve(f) for c, f in folders.items()}
    ideal = [0.95 + k * 0.0357 for k in codes]
    fig, (ax, ae) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    ax.plot(codes, ideal, color="0.6", lw=1, ls="--", label="0.95 V + k x 35.7 mV")
    for c, v in curves.items():
        ax.plot(codes, v, marker="o", ms=3, color=CORNER_COLOUR.get(c), label=c)
        ae.plot(codes, [1000 * (x - i) for x, i in zip(v, ideal)], marker="o", ms=3, color=CORNER_COLOUR.get(c))
    for bound in (-18, 18):
        ae.axhline(bound, color="tab:red", lw=0.8, ls="--")
    ae.text(0, -17, "+-18 mV: half a code step", fontsize=7, color="tab:red", va="bottom")
    ae.set_ylim(-25, 25)
    ax.set_ylabel("VISL (V), no load")
    ae.set_ylabel("error (mV)")
    ae.set_xlabel("trim code k")
    ae.set_xticks(codes)
    for a in (ax, ae):
        a.grid(alpha=0.3)
    ax.legend(loc="upper left")
    ax.set_title(f"Island voltage against its trim code ({_labels(folders)})")
    fig.subplots_adjust(bottom=0.2, hspace=0.08)
    caption = (f"{_labels(folders)}; island bench, regulator alone, no load; runs {_source(folders)}. "
               f"Generated by {GENERATOR}.")
    return _save(plt, fig, out, "island_code.png", caption)


def _case_curves(roots, bench, corners, stem, columns):
    folders = {c: run_folder(roots, bench, c) for c in corners}
    data = {(c, k): read_curve(f / f"{stem}_{k}.dat", columns) for c, f in folders.items() for k in CASES}
    return folders, data


def _legends(corners, ax_corners, ax_cases, where_corners, where_cases):
    """The corners' colours on one axis, the cases' line styles on another (or the same)."""
    from matplotlib.lines import Line2D
    first = ax_corners.legend(handles=[Line2D([], [], color=CORNER_COLOUR.get(c), label=c) for c in corners],
                              loc=where_corners)
    ax_corners.add_artist(first)
    ax_cases.legend(handles=[Line2D([], [], color="0.3", ls=CASE_STYLE[k], label=CASE_WORDS[k]) for k in CASES],
                    loc=where_cases)


def plot_psrr(roots, corners, out):
    plt = _pyplot()
    folders, data = _case_curves(roots, "psrr", corners, "psrr", ("frequency", "rej"))
    fig, ax = plt.subplots(figsize=(6, 4))
    for (c, k), d in data.items():
        ax.semilogx(d["frequency"], d["rej"], color=CORNER_COLOUR.get(c), ls=CASE_STYLE[k], lw=1)
    ax.plot([1e5], [26], marker="v", color="tab:red", ms=6)
    ax.text(1.2e5, 26, "limit: 26 dB at 100 kHz", fontsize=7, color="tab:red", va="center")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection of VDDA at VISL (dB)")
    ax.grid(alpha=0.3, which="both")
    _legends(corners, ax, ax, "lower left", "upper center")
    ax.set_title(f"Rejection of the analog rail at the island ({_labels(folders)})")
    fig.subplots_adjust(bottom=0.2)
    caption = (f"{_labels(folders)}; psrr bench, core at rest (light) and with 70 uA more (heavy); "
               f"runs {_source(folders)}. Generated by {GENERATOR}.")
    return _save(plt, fig, out, "psrr.png", caption)


def plot_loop(roots, corners, out):
    plt = _pyplot()
    folders, data = _case_curves(roots, "loop", corners, "loop", ("frequency", "tdb", "tph"))
    fig, (ag, ap) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for (c, k), d in data.items():
        ag.semilogx(d["frequency"], d["tdb"], color=CORNER_COLOUR.get(c), ls=CASE_STYLE[k], lw=1)
        ap.semilogx(d["frequency"], d["tph"], color=CORNER_COLOUR.get(c), ls=CASE_STYLE[k], lw=1)
    ag.axhline(0, color="0.6", lw=0.8)
    ap.axhline(-135, color="tab:red", lw=0.8, ls="--")
    ap.text(1.2e4, -130, "-135 deg: 45 deg of margin (limit)", fontsize=7, color="tab:red")
    ag.set_ylabel("loop gain (dB)")
    ap.set_ylabel("phase (deg)")
    ap.set_xlabel("frequency (Hz)")
    for a in (ag, ap):
        a.grid(alpha=0.3, which="both")
    _legends(corners, ag, ap, "lower left", "lower left")
    ag.set_title(f"Island regulator loop gain (Tian probe) ({_labels(folders)})")
    fig.subplots_adjust(bottom=0.2, hspace=0.08)
    caption = (f"{_labels(folders)}; loop bench, core at rest (light) and with 70 uA more (heavy); "
               f"runs {_source(folders)}. Generated by {GENERATOR}.")
    return _save(plt, fig, out, "loop.png", caption)


SAMPLES = (1, 2)                 # the entropy command runs two mismatch samples at each corner
TEMP_STYLE = {-20.0: ":", 25.0: "-", 85.0: "--"}


def _entropy_source(roots, corners):
    """The entropy command's run folders that the plot read, as one phrase."""
    parents = {str(run_folder(roots, ENTROPY_BENCH, f"{c}_sample_{n}").parent) for c in corners for n in SAMPLES}
    return "; ".join(f"{p}/{{{','.join(corners)}}}_sample_{{{','.join(map(str, SAMPLES))}}}" for p in sorted(parents))


def read_entropy_runs(roots, corner):
    """entropy.json of each sample's run at CORNER (folders CORNER_sample_N), as {N: data}."""
    out = {}
    for n in SAMPLES:
        data = read_entropy_json(roots, f"{corner}_sample_{n}")
        for key in ("temps", "tau_ps", "die_figure", "figures"):
            if key not in data:
                raise PlotError(f"{corner} sample {n}: entropy.json has no '{key}'")
        out[n] = data
    return out


def plot_tau(roots, corners, out):
    """tau against code at each temperature and corner (label: model, the delay law's tau read
    from the extracted units by the entropy command), sample 1 and 2 averaged."""
    plt = _pyplot()
    runs = {c: read_entropy_runs(roots, c) for c in corners}
    fig, ax = plt.subplots(figsize=(6, 4))
    codes = list(range(8))
    for c, by_sample in runs.items():
        temps = by_sample[SAMPLES[0]]["temps"]
        for i, t in enumerate(temps):
            tau = [sum(by_sample[n]["tau_ps"][i][k] for n in SAMPLES) / len(SAMPLES) for k in codes]
            ax.plot(codes, tau, marker="o", ms=3, color=CORNER_COLOUR.get(c), ls=TEMP_STYLE.get(float(t), "-"),
                    label=f"{c}, {t:g} C")
    ax.set_xlabel("trim code k (island 0.95 V + k x 35.7 mV, bench island)")
    ax.set_ylabel("tau (ps)")
    ax.set_xticks(codes)
    ax.grid(alpha=0.3)
    ax.legend(ncol=3)
    ax.set_title("Regeneration time constant against code and temperature (model characterisation)")
    fig.subplots_adjust(bottom=0.2)
    src = _entropy_source(roots, corners)
    caption = ("model: the delay law's tau, fitted by the entropy command on 32 extracted units a run "
               f"(mean of two mismatch samples); runs {src}. Generated by {GENERATOR}.")
    return _save(plt, fig, out, "tau_code.png", caption)


def plot_entropy(roots, corners, out):
    """The 100 model dies' figures after trim (each die's lowest over -20, 25 and 85 C), sorted,
    at each corner and sample (label: model), with the rows' 0.95 and 0.99."""
    plt = _pyplot()
    runs = {c: read_entropy_runs(roots, c) for c in corners}
    fig, ax = plt.subplots(figsize=(6, 4))
    for c, by_sample in runs.items():
        for n, data in by_sample.items():
            figs = sorted(data["die_figure"])
            ax.plot(range(1, len(figs) + 1), figs, color=CORNER_COLOUR.get(c), ls="-" if n == 1 else "--",
                    label=f"{c}, sample {n}: hmin_95 {data['figures']['hmin_95']:.4f}")
    ax.axvline(6, color="0.5", lw=0.8)
    ax.text(6.5, 0.952, "6th lowest", fontsize=7, color="0.4")
    ax.axhline(0.95, color="tab:red", lw=0.8, ls="--")
    ax.axhline(0.99, color="tab:purple", lw=0.8, ls=":")
    ax.set_xlabel("die, sorted by its figure")
    ax.set_ylabel("min-entropy, bit/bit (lowest of -20, 25, 85 C)")
    ax.set_ylim(0.94, 1.0)
    ax.grid(alpha=0.3)
    ax.legend(loc="lower right")
    ax.set_title("SP 800-90B most-common-value estimate of 100 dies after trim (model)")
    fig.subplots_adjust(bottom=0.2)
    src = _entropy_source(roots, corners)
    caption = (f"model: 1,000,000 bits a die and temperature, trimmed once at 25 C; runs {src}. "
               f"Generated by {GENERATOR}.")
    return _save(plt, fig, out, "entropy_dies.png", caption)


PLOTS = {"island": plot_island, "psrr": plot_psrr, "loop": plot_loop, "tau": plot_tau, "entropy": plot_entropy}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Ridge datasheet plots from signoff run folders.")
    ap.add_argument("roots", nargs="+", help="folders holding spec/BENCH/CORNER (signoff's --out, "
                    "or build/signoff/ridge)")
    ap.add_argument("--corners", default=",".join(CORNERS), help="corners to plot (default tt,ss,ff)")
    ap.add_argument("--only", default=",".join(BUILT), help=f"plots to make (default {','.join(BUILT)})")
    ap.add_argument("--out", default="docs", help="folder for the PNGs (default docs)")
    args = ap.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    wanted = [p for p in args.only.split(",") if p]
    unknown = [p for p in wanted if p not in PLOTS]
    if unknown or not corners:
        ap.error(f"unknown plot {', '.join(unknown)}" if unknown else "no corner")
    for root in args.roots:
        if not Path(root).is_dir():
            print(f"make_plots: {root}: not found", file=sys.stderr)
            return 1
    failed = 0
    for name in wanted:
        try:
            path = PLOTS[name](args.roots, corners, args.out)
            print(f"{name}: {path} ({path.stat().st_size // 1024} kB)")
        except PlotError as error:
            print(f"make_plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
