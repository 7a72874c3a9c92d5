#!/usr/bin/env python3
"""Writes the machine-typed parts of the whole-macro decks (benches/macro.sp, benches/power.sp,
benches/parity.sp, benches/hold.sp) into include files under benches/inc/. The decks themselves are
hand-written and .include these.

    python3 benches/gen/make_macro_inc.py                      the committed includes (40 and 10 clocks)
    python3 benches/gen/make_macro_inc.py --check              exit 1 if a committed include differs
    python3 benches/gen/make_macro_inc.py --clocks 7 --dir D   a shorter macro run in folder D: its
                                                               includes and a copy of macro.sp that
                                                               reads them (for reproducing by hand)

What is generated, and why each part is what it is:
  pacing   breakpoints (a flat PWL source that carries no current) over the windows in which the
           macro switches, placed from the island clock's edges at the latches, which follow CLK
           through two delay cells, the core's clock buffer and the bank buffers (RISE_WINDOWS,
           FALL_WINDOWS). After a rising edge: regeneration, then the parity tree, the shifter and
           the flip-flop's D pin. After a falling edge: the reset of all 128 latches, the parity
           and observe trees, the shifters and the D pins that follow it.
  noise    one seeded gaussian current (trrandom) into each latch's Q node, a new value a cycle.
  select   the observe address 9*k mod 128 in cycle k (all 8 banks and all 16 latches of a bank
           within 40 cycles), changed 100 ns into each reset half.
  saves    the nodes that the figures need, and the per-latch differentials written for
           ridge.macro_check.
Python standard library only.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
INC = os.path.join("benches", "inc")
SCRIPT = "benches/gen/make_macro_inc.py"

BANKS, PER_BANK = 8, 16
PERIOD = 400.0          # ns, 2.5 MHz
# The regulated decks (macro, power) start from initial conditions (benches/inc/reg_ic.inc, uic):
# the regulator's slow nodes at its tt operating point with the island at code 0's voltage, every
# other node at 0 V. The island then overshoots (the core charges from it at t = 0 and the OTA
# slews: 1.04 V at ss, code 0, 280 ns in) and only the divider's current and the core's leakage
# pull it back, so the clock waits a clock-free pre-roll: after 20 us the island is within 4 mV of
# the regulator's DC point at ss, code 0 (0.9637 V against 0.9595 V) and within 3.4 mV at ss,
# code 7, approached from below (1.2135 V against 1.2101 V; design notes: island above its code at
# the first edges). The pre-roll is a whole number of periods, so that every periodic source keeps
# its phase to the clock.
PRE_ROLL = 20000.0      # ns, clock-free time before the first edge
FIRST_RISE = 200.0 + PRE_ROLL   # ns, first rising CLK edge of the regulated decks
PARITY_FIRST_RISE = 200.0       # ns, first rising CLK edge of the parity bench (a bench island)
HALF = PERIOD / 2
SEL_STEP = 100.0        # ns into the reset half at which the address changes
SEL_EDGE = 0.2          # ns, select edge
NOISE_SIGMA = "171n"    # A, see the comment written into macro_noise.inc
NOISE_DELAY = (FIRST_RISE - HALF + SEL_STEP) % PERIOD   # ns: each new value 100 ns into a reset half

# --- integration pacing, in ns from the CLK edge. The source is CLK, but what switches follows the
# island clock, which reaches the latches (bank clock buffer output) 1.1-1.2 ns after CLK at tt and
# ff and 1.5-1.8 ns after it at ss, -20 C (two kit delay cells, the core's and the bank's clock
# buffers; measured on the whole macro, design notes). Each window is (start, stop, spacing).
# After a rising edge: regeneration, dense (step << tau) from just before the earliest island edge
# to the slowest corner's resolution (2.9 ns at ss, -20 C) plus margin, then the parity tree, the
# shifter and the flip-flop's D pin (RND's D moves up to 6.6 ns after CLK at ss). After a falling
# edge: the reset of all 128 latches, then the parity and observe trees (the observe tree's TGs
# pass the mid-rail slowly on an island of 0.87-0.93 V: OBS reached its shifter's threshold 4 ns
# after CLK at ff), the two shifters and the flip-flops' D pins, at every corner.
# How ngspice treats a breakpoint sets the spacing: at each one it cuts the step to a tenth of the
# interval and drops to first order, and the step then at most doubles, so a window spaced s apart
# takes about 4-5 time points an interval and no step in it is longer than about 0.4 s. The spacing
# is therefore chosen from the longest step each phase allows, not the step itself (the first
# spacings, 80 and 200 ps, gave 17-42 ps steps and 77% of the run's time points;
# design notes: a 40-clock run does not finish in 90 minutes).
PACE_STEP = 0.16        # ns: regeneration; steps <= ~65 ps against tau ~50-140 ps over the corners
TAIL_STEP = 0.34        # ns: the logic that follows the regeneration; steps <= ~0.14 ns
RESET_STEP = 0.2        # ns: the reset and what follows it; steps <= ~0.08 ns. A 0.4 ns step across
                        # the observe shifter's flip stopped Newton once; with 0.43 ns spacing the
                        # code-7 run (ss, mismatch sample 2, latch at mx = 8) stopped 2 ns after the
                        # ninth falling edge ("timestep too small", node ibias), and with 0.2 ns it
                        # ran through (design notes: code 7 stopped after a falling edge)
RISE_WINDOWS = ((0.9, 3.78, PACE_STEP), (4.1, 7.5, TAIL_STEP))
FALL_WINDOWS = ((0.9, 9.5, RESET_STEP),)
# Longest step outside the windows: the island's recovery between edges and the select changes
# (both followed by the truncation error) need no cap below this.
TMAX = 20               # ns
# The start from initial conditions: the core's nodes, all at 0 V, charge from the island in the
# first 200 ns. Without breakpoints there the steps grew to about 2 ns by 5 ns and three of the six
# macro runs stopped with "timestep too small" at 5.1-6.4 ns (design notes: the start from initial
# conditions stopped three runs); 0.2 ns breakpoints to 20 ns and 2 ns ones to 200 ns held them.
START_WINDOWS = ((0.2, 20.0, 0.2), (22.0, 200.0, 2.0))


def header(what):
    return [f"* GENERATED by {SCRIPT}: {what}.",
            "* Do not edit by hand: change the script and run `make benches` (tests/test_generated.py",
            "* checks that this file is what the script writes)."]


def fmt_ns(t):
    """Times as the decks always wrote them: ns with two decimals, trailing zeros kept."""
    return f"{t:.2f}n"


def wrap(first, items, width=100):
    """SPICE lines of at most `width` characters: `first` then items, continued with '+ '."""
    lines, cur = [], first
    for it in items:
        if len(cur) + 1 + len(it) > width and cur.strip() not in ("+",):
            lines.append(cur)
            cur = "+ " + it
        else:
            cur = cur + (" " if not cur.endswith("(") else "") + it
    lines.append(cur)
    return lines


def window_times(edge, windows):
    ts = []
    for a, b, step in windows:
        n = int(round((b - a) / step))
        ts += [round(edge + a + i * step, 6) for i in range(n + 1)]
    return sorted(set(ts))


def pace_times(clocks, rise=RISE_WINDOWS, fall=FALL_WINDOWS):
    """Breakpoint times (ns) over the windows of each of `clocks` clocks."""
    ts = []
    for k in range(clocks):
        ts += window_times(FIRST_RISE + k * PERIOD, rise)
        ts += window_times(FIRST_RISE + k * PERIOD + HALF, fall)
    return ts


def pace_lines(clocks, stop, rise=RISE_WINDOWS, fall=FALL_WINDOWS, tmax=TMAX):
    ts = window_times(0.0, START_WINDOWS) + pace_times(clocks, rise, fall)
    items = ["0 0"] + [f"{fmt_ns(t)} 0" for t in ts]
    lines = header("integration pacing and run length")
    def says(windows):
        return ", ".join(f"every {st * 1000:.0f} ps from {a} to {b} ns" for a, b, st in windows)
    lines += [
        f"* Breakpoints after each rising CLK edge {says(rise)};",
        f"* after each falling edge {says(fall)} ({clocks} clocks). The island clock reaches the latches",
        "* 1.1-1.2 ns (tt, ff) to 1.5-1.8 ns (ss, -20 C) after CLK. The windows cover regeneration (about",
        "* 20 time constants at ss, -20 C), then the parity tree, the shifters and the flip-flops' D pins,",
        "* and after the falling edge the reset of all 128 latches with the parity and observe trees, the",
        "* shifters and the D pins that follow it, at every corner. An implicit step much longer than the",
        "* latch time constant holds a latch near its metastable point; a 0.4 ns step across the observe",
        "* shifter's flip, 4 ns after a falling edge, left Newton without convergence (design notes). At each",
        "* breakpoint ngspice cuts the step to a tenth of the interval, so no step in a window is longer than",
        f"* about 0.4 of its spacing; outside the windows the longest step is {tmax} ns. From the start",
        f"* ({', '.join(f'every {st:g} ns from {a:g} to {b:g} ns' for a, b, st in START_WINDOWS)}) while the core charges from the island.",
    ]
    lines += wrap("vpace pace 0 pwl(", items[:-1] + [items[-1] + ")"])
    lines.append("rpace pace 0 1meg")
    lines.append(f"* the run ends {stop - (FIRST_RISE + (clocks - 1) * PERIOD + HALF):.0f} ns after the last falling edge, "
                 "before the next rising edge, which is not paced")
    lines.append(f"* the first rising CLK edge, after {PRE_ROLL / 1000:.0f} us of clock-free pre-roll (the deck's clock source and")
    lines.append("* its .control part read these)")
    lines.append(f".param t_first={FIRST_RISE:.0f}n")
    lines.append(f".csparam t_first_cs={FIRST_RISE * 1e-9:g}")
    lines.append("* from initial conditions (benches/inc/reg_ic.inc)")
    lines.append(f".tran 1n {stop:.0f}n 0 {tmax}n uic")
    return lines


def noise_lines():
    lines = header("per-cycle latch noise")
    lines += [
        "* One seeded gaussian current into each latch's Q node, a new value each cycle, stepping 100 ns",
        f"* into the reset half. Sigma {NOISE_SIGMA}A is an estimate, not a measurement of noise in transient (ngspice",
        "* devices are silent there): the noise bench's in_d_na at tt, the per-node white current of the",
        "* latch's differential (regenerating) mode, Q and QB untied. The joined node's figure (Q tied to",
        "* QB: 200 nA at tt with the latch at mx = 4), used before, shorts the Q-QB coupling and overstates",
        "* the noise 1.7x in sigma",
        "* (Ridge design review, R11; design notes). The latch at mx = 8, mc = 4; the same value is used at",
        "* every corner (noise bench: 71.6 nA at ss, 279.6 nA at ff).",
    ]
    for b in range(BANKS):
        for i in range(PER_BANK):
            lines.append(f"in{b}_{i} 0 xdut.xcore.xb{b}.xa.q{i} dc 0 "
                         f"trrandom(2 {PERIOD:.0f}n {NOISE_DELAY:.0f}n {NOISE_SIGMA} 0)")
    return lines


def address(k):
    """Observe address of cycle k: 9*k mod 128 (9 is odd, so 128 cycles reach every latch; 40
    cycles reach all 8 banks and all 16 latches of a bank)."""
    return (9 * k) % (BANKS * PER_BANK)


def sel_lines(clocks):
    lines = header("observe select sequence")
    lines += [
        "* One address a cycle, 9*k mod 128 in cycle k, changed 100 ns into each reset half (200 ps edges,",
        "* 1 kohm source); the sequence reaches all 8 banks and all 16 latches of a bank, so every branch",
        "* of both TG trees is taken.",
    ]
    for bit in range(7):
        items = ["0 0"]
        level = address(0) >> bit & 1
        if level:
            items = ["0 {vdd}"]
        for k in range(1, clocks):
            new = address(k) >> bit & 1
            if new != level:
                t = FIRST_RISE + k * PERIOD - HALF + SEL_STEP
                old_v, new_v = ("{vdd}" if level else "0"), ("{vdd}" if new else "0")
                items += [f"{t:.0f}n {old_v}", f"{t + SEL_EDGE:.1f}n {new_v}"]
                level = new
        items[-1] += ")"
        lines += wrap(f"vsel{bit} sel{bit}_s 0 pwl(", items)
        lines.append(f"rsel{bit} sel{bit}_s sel{bit} 1k")
    return lines


def latch_nodes():
    return [(b, i) for b in range(BANKS) for i in range(PER_BANK)]


def save_lines():
    lines = header("saved nodes")
    items = ["i(vvdda)", "v(clk)", "v(vdd)", "v(rnd)", "v(obs)", "v(xdut.visl)"]
    items += [f"v(sel{b})" for b in range(7)]
    for b, i in latch_nodes():
        items += [f"v(xdut.xcore.xb{b}.xa.q{i})", f"v(xdut.xcore.xb{b}.xa.qb{i})"]
    lines += wrap(".save", items)
    return lines


def meas_lines(clocks, stop):
    """The .control part that depends on the number of clocks and on the 128 latches."""
    lines = header("measurements and the record for ridge.macro_check (.control lines)")
    first = FIRST_RISE * 1e-9
    lines += [
        "* the island figures only from a run that reached its end: a run that the solver stopped early",
        "* prints none, so island_droop cannot be met on a stub (its record still goes to",
        "* ridge.macro_check, which fails the function rows on the missing clocks)",
        "let tend = time[length(time)-1]",
        f"if tend < {(stop - 1) * 1e-9:g}",
        "  echo \"macro: the run ended at $&tend s, before its end; no island figure\"",
        "else",
        "* island voltage just before each rising edge (the first: the island at its code, from the DC",
        "* point with the clock low) and its lowest point in the 30 ns after it",
        "let k = 0",
        "let vmin = 10",
        "let droop = 0",
        f"while k < {clocks}",
        f"  let tb = {first:g} + k*{PERIOD * 1e-9:g} - 1e-9",
        f"  let ta = {first:g} + k*{PERIOD * 1e-9:g} + 30e-9",
        "  meas tran vbef find v(xdut.visl) at=$&tb",
        "  meas tran vlow min v(xdut.visl) from=$&tb to=$&ta",
        "  if vbef < vmin",
        "    let vmin = vbef",
        "  end",
        "  if vbef - vlow > droop",
        "    let droop = vbef - vlow",
        "  end",
        "  echo visl_rise_$&k = $&vbef",
        "  let k = k + 1",
        "end",
        "let visl_rise_min = vmin",
        "let droop_mv = droop*1e3",
        "print visl_rise_min droop_mv",
    ]
    # charge per clock: from 50 ns before the second rising edge over the whole clocks after it
    t0 = FIRST_RISE + PERIOD - 50
    whole = clocks - 2
    t1 = t0 + whole * PERIOD
    lines += [
        f"* charge drawn from VDDA per clock, over the {whole} whole clocks from 50 ns before the second rising",
        "* edge: both edges' charge refilled through the pass device, plus the regulator's own current",
        "* (the split between the rising and the falling edge is the latch_m bench's, per latch unit)",
        f"meas tran qvdda integ i(vvdda) from={t0:.0f}n to={t1:.0f}n",
        f"let qclk_pc = -qvdda/{whole}*1e12",
        "print qclk_pc",
        f"* the clocked island's mean over the same {whole} clocks (review R1: the island under its code while clocked)",
        f"meas tran visl_avg avg v(xdut.visl) from={t0:.0f}n to={t1:.0f}n",
        "let visl_mean_mv = visl_avg*1e3",
        "print visl_mean_mv",
        "end",
        "* latch differential and logic levels on a 10 ns grid for the post-processing",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=5",
    ]
    for b, i in latch_nodes():
        lines.append(f"let d{b}_{i} = v(xdut.xcore.xb{b}.xa.q{i})-v(xdut.xcore.xb{b}.xa.qb{i})")
    items = ["v(clk)", "v(vdd)", "v(rnd)", "v(obs)", "v(xdut.visl)"] + [f"v(sel{b})" for b in range(7)]
    items += [f"d{b}_{i}" for b, i in latch_nodes()]
    lines += wrap("wrdata macro_waves.txt", items)
    return lines


def macro_files(clocks):
    # the run ends 150 ns after the last falling edge
    stop = FIRST_RISE + (clocks - 1) * PERIOD + HALF + 150
    return {
        "macro_pace.inc": pace_lines(clocks, stop),
        "macro_noise.inc": noise_lines(),
        "macro_sel.inc": sel_lines(clocks),
        "macro_save.inc": save_lines(),
        "macro_meas.inc": meas_lines(clocks, stop),
    }


# The power bench runs at code 7 (island 1.2 V, the fastest latches): with the macro's spacing its
# sample 2 stopped in the first regeneration (201.16 ns, "timestep too small", the CI run of
# commit 1ad5780), so it keeps the first, denser spacing and 5 ns between the windows, with which
# both samples ran in the CI of commit ad24ea4 (design notes: a 40-clock run does not finish in
# 90 minutes).
POWER_RISE = ((0.9, 3.7, 0.08), (3.7, 7.5, 0.2))
POWER_FALL = ((0.9, 9.5, 0.2),)
POWER_TMAX = 5


def power_files(clocks=10):
    # 2 clocks settling + 8 measured
    stop = FIRST_RISE + (clocks - 1) * PERIOD + HALF + 20      # 20 ns after the last falling edge
    return {"power_pace.inc": pace_lines(clocks, stop, POWER_RISE, POWER_FALL, POWER_TMAX)}


# --- forced-pattern parity bench (benches/parity.sp) -------------------------------------------
FORCE = "2u"            # A, differential current from the node that must fall into its partner
# Pacing: (start, stop, spacing) in ns after each rising and each falling CLK edge. Unpaced, at
# reltol 1e-3, the run stopped 2.34 ns after the rising edge at 3.0 us (tt) and 2.5 ns after the
# falling edge at 1.2 us (ss): each time the step had grown to about 0.3 ns while the parity and
# observe trees still switched, the next, longer step left Newton without convergence, and every
# shorter retry, down to 6e-20 s, failed as well ("timestep too small"; design notes). The windows
# span the island clock at the latches (1.1-1.8 ns after CLK), then after a rising edge the trees,
# the RND shifter and the flip-flop's D pin (switching ends 4 ns after CLK at tt, 5.5 ns at ss),
# after a falling edge the slow reset of the 128 latches (clock PMOS minimum), the trees and both
# shifters (the observe shifter flips 8 ns after CLK at ss). ngspice cuts the step to a tenth of
# the interval at each breakpoint and at most doubles it after, so a spacing of 0.5 ns keeps every
# step in a window under about 0.2 ns, the steps ngspice chose itself through the same logic in
# the cycles that passed.
PARITY_RISE = (0.9, 7.4, 0.5)
PARITY_FALL = (0.9, 9.9, 0.5)


def parity_steps():
    """The forced patterns, one a cycle, and what each step changes: a list of (pattern, step),
    pattern the set of (bank, latch) forced to 1, step None (no change), ("latch", i) (bank 0's
    input i) or ("bank", b) (one latch of bank b, so bank b's parity). Two all-zero cycles first,
    so that the output's first toggle is not the first cycle; then a thermometer through the 16
    inputs of bank 0, then one latch (3*b mod 16, a different position in each) of banks 1..7.
    Each step changes exactly one latch, so each step toggles the parity once."""
    steps = [(frozenset(), None), (frozenset(), None)]
    cur = set()
    for i in range(PER_BANK):
        cur.add((0, i))
        steps.append((frozenset(cur), ("latch", i)))
    for b in range(1, BANKS):
        cur.add((b, (3 * b) % PER_BANK))
        steps.append((frozenset(cur), ("bank", b)))
    return steps


def parity_force_lines():
    steps = parity_steps()
    lines = header("forced latch patterns of the parity bench")
    lines += [
        f"* One current source a latch, from Q into QB: +{FORCE}A (Q drawn down, QB pushed up) forces state 0,",
        f"* -{FORCE}A forces state 1. The pattern of cycle k is set 100 ns into the reset half before its",
        "* rising edge (200 ps ramps) and held through evaluate: in reset it offsets Q - QB by tens of mV",
        "* through the clock PMOS (far beyond noise and mismatch), in evaluate it moves the resolved levels",
        "* by a few mV. Patterns: two all-zero cycles, a thermometer through the 16 latches of bank 0, then",
        "* one latch of each of banks 1..7 (benches/gen/make_macro_inc.py, parity_steps).",
    ]
    for b in range(BANKS):
        for i in range(PER_BANK):
            items = []
            level = None
            for k, (pattern, _) in enumerate(steps):
                v = f"-{FORCE}" if (b, i) in pattern else FORCE
                if level is None:
                    items.append(f"0 {v}")
                elif v != level:
                    t = PARITY_FIRST_RISE + k * PERIOD - HALF + SEL_STEP
                    items += [f"{t:.0f}n {level}", f"{t + SEL_EDGE:.1f}n {v}"]
                level = v
            items[-1] += ")"
            lines += wrap(f"if{b}_{i} xcore.xb{b}.xa.q{i} xcore.xb{b}.xa.qb{i} pwl(", items)
    return lines


def parity_meas_lines():
    steps = parity_steps()
    n = len(steps)
    expected = [len(p) % 2 for p, _ in steps]
    kind = [0 if s is None else (1 if s[0] == "latch" else 2) for _, s in steps]
    lines = header("expected parity and the checks of the parity bench (.control lines)")
    lines += [
        f"* {n} cycles. exp: parity of the forced pattern of each cycle; kind: 0 no change, 1 a latch of",
        "* bank 0 changed (a parity-tree input), 2 one latch of bank b = 1..7 changed (a bank parity).",
        "* PAR is read 10 ns before each falling CLK edge (island levels, 20%/80% of VISL), RND 50 ns",
        "* after it (the flip-flop's output for that edge, 20%/80% of VDD).",
        "compose exp values " + " ".join(str(e) for e in expected),
        "compose kind values " + " ".join(str(k) for k in kind),
        "let parity_errors = 0",
        "let steps_toggled = 0",
        "let bank0_toggled = 0",
        "let ppar = -1",
        "let prnd = -1",
        "let k = 0",
        f"while k < {n}",
        f"  let tf = {PARITY_FIRST_RISE * 1e-9 + HALF * 1e-9:g} + k*{PERIOD * 1e-9:g}",
        "  let tp = tf - 10e-9",
        "  let tr = tf + 50e-9",
        "  meas tran vpar find v(par) at=$&tp",
        "  meas tran visp find v(visl) at=$&tp",
        "  meas tran vrnd find v(rnd) at=$&tr",
        "  meas tran vddr find v(vdd) at=$&tr",
        "  let pbit = vpar gt 0.5*visp",
        "  let pok = (vpar lt 0.2*visp) + (vpar gt 0.8*visp)",
        "  let rbit = vrnd gt 0.5*vddr",
        "  let rok = (vrnd lt 0.2*vddr) + (vrnd gt 0.8*vddr)",
        "  let want = exp[k]",
        "  let good = pok * rok * (pbit eq want) * (rbit eq want)",
        "  if good eq 0",
        "    let parity_errors = parity_errors + 1",
        "  end",
        "  let flip = good * (pbit ne ppar) * (rbit ne prnd)",
        "  if kind[k] gt 0",
        "    let steps_toggled = steps_toggled + flip",
        "  end",
        "  if kind[k] eq 1",
        "    let bank0_toggled = bank0_toggled + flip",
        "  end",
        "  echo parity_cycle_$&k : par $&vpar rnd $&vrnd expected $&want",
        "  let ppar = pbit",
        "  let prnd = rbit",
        "  let k = k + 1",
        "end",
        "* inputs seen to flip the output: 16 latches of bank 0, banks 1..7, and bank 0's own parity",
        "* (flipped by every step of bank 0)",
        "let inputs_toggled = steps_toggled + (bank0_toggled gt 0)",
        "print parity_errors inputs_toggled",
    ]
    return lines, n


def parity_pace_times(clocks):
    """Breakpoint times (ns): PARITY_RISE after each of `clocks` rising CLK edges, PARITY_FALL
    after each falling one."""
    ts = []
    for k in range(clocks):
        for edge, (a, b, step) in ((PARITY_FIRST_RISE + k * PERIOD, PARITY_RISE),
                                   (PARITY_FIRST_RISE + k * PERIOD + HALF, PARITY_FALL)):
            n = int(round((b - a) / step))
            ts += [round(edge + a + i * step, 6) for i in range(n + 1)]
    return ts


def parity_files():
    meas, n = parity_meas_lines()
    stop = PARITY_FIRST_RISE + (n - 1) * PERIOD + HALF + 60     # 60 ns after the last falling edge
    items = ["0 0"] + [f"{fmt_ns(t)} 0" for t in parity_pace_times(n)]
    lines = header("integration pacing and run length of the parity bench")
    says = [f"every {st * 1000:.0f} ps from {a} to {b} ns" for a, b, st in (PARITY_RISE, PARITY_FALL)]
    lines += [f"* Breakpoints after each of the {n} rising CLK edges {says[0]} (the island clock at",
              "* the latches, the parity and observe trees, the RND shifter and the flip-flop's D pin), after",
              f"* each falling edge {says[1]} (the reset of the 128 latches, the trees and both",
              "* shifters). Unpaced, a step grown to 0.3 ns across the trees left Newton without convergence",
              "* 2.3-2.5 ns after an edge (design notes). ngspice cuts the step to a tenth of the interval at",
              f"* each breakpoint, so no step in a window is longer than about {0.4 * PARITY_RISE[2]:.1f} ns."]
    lines += wrap("vpace pace 0 pwl(", items[:-1] + [items[-1] + ")"])
    lines.append("rpace pace 0 1meg")
    lines += [f"* {n} clocks; the run ends 60 ns after the last falling edge (RND is read 50 ns after it).",
              "* Longest step 50 ns outside the windows: every source here has its corners as breakpoints,",
              "* the island is a bench supply, and nothing moves between the edges (a 5 ns cap cost 80",
              "* steps a clock).",
              "* From initial conditions (uic), every node at 0 V: at ss the DC point of the core with its",
              "* extracted arrays does not converge (gmin and source stepping fail). The core charges from",
              "* the bench island and the flip-flops settle long before the first rising edge at 200 ns.",
              f".tran 1n {stop:.0f}n 0 50n uic"]
    return {"parity_force.inc": parity_force_lines(), "parity_meas.inc": meas, "parity_tran.inc": lines}


# --- hold bench (benches/hold.sp) --------------------------------------------------------------
def hold_force_lines():
    """The hold bench's known latch pattern: latch 0 of bank 0 resolves Q = 0, every other latch
    Q = 1, set by 0.5 uA drawn out of the node that must fall, while CLK is high only."""
    on = FIRST_RISE - 0.5
    lines = header("the hold bench's forcing currents")
    lines += [
        "* 0.5 uA drawn out of the node of each latch that must fall: Q of latch 0 in bank 0, QB of",
        "* every other latch. Each is on from 0.5 ns before every rising CLK edge (the latches release",
        "* about 1.1 ns after CLK at ff) to 0.5 ns before the falling edge, so it sets the decision and",
        "* loads nothing in reset: held on through reset, the 128 currents drew 64 uA out of the island",
        "* through the latches' reset devices and held it 30 mV under its code at ff, code 0 (design",
        "* notes: hold bench's forcing currents held the island under its code).",
    ]
    for b in range(BANKS):
        for i in range(PER_BANK):
            node = "q" if (b, i) == (0, 0) else "qb"
            lines.append(f"if{b}_{i} xdut.xcore.xb{b}.xa.{node}{i} 0 "
                         f"pulse(0 0.5u {fmt_ns(on)} 100p 100p {HALF - 0.2:g}n {PERIOD:g}n)")
    return lines


HOLD_CLOCKS = 3
HOLD_EDGE_WINDOW = (0.0, 12.0, 0.1)   # ns after each CLK edge: the flip-flops' clock, both D pins
HOLD_SPACING = 2.0                    # ns elsewhere in the clocked part (the deck's old step cap)


def hold_pace_lines():
    """The hold bench's pacing: the same clock-free pre-roll as the macro, then 3 clocks with the
    old 2 ns step cap and 0.1 ns breakpoints over each edge's first 12 ns."""
    start = FIRST_RISE - 10.0
    stop = FIRST_RISE + HOLD_CLOCKS * PERIOD + 50.0
    ts = window_times(0.0, START_WINDOWS)
    ts += [round(start + i * HOLD_SPACING, 6) for i in range(int((stop - start) / HOLD_SPACING) + 1)]
    for k in range(2 * HOLD_CLOCKS + 1):
        ts += window_times(FIRST_RISE + k * HALF, (HOLD_EDGE_WINDOW,))
    ts = sorted(set(t for t in ts if t <= stop))
    items = ["0 0"] + [f"{fmt_ns(t)} 0" for t in ts]
    lines = header("the hold bench's pacing and run length")
    lines += [
        f"* The clock starts after the macro's {PRE_ROLL / 1000:.0f} us of clock-free pre-roll, so the island is",
        "* settled at its code at the first edge (design notes: island above its code at the first",
        f"* edges). Breakpoints every {HOLD_SPACING:g} ns over the {HOLD_CLOCKS} clocks and every "
        f"{HOLD_EDGE_WINDOW[2] * 1000:.0f} ps over the first",
        f"* {HOLD_EDGE_WINDOW[1]:g} ns after each CLK edge (the flip-flops' clock and both D pins move there);",
        f"* before them the longest step is {TMAX} ns, but for the start's breakpoints as in the macro.",
    ]
    lines += wrap("vpace pace 0 pwl(", items[:-1] + [items[-1] + ")"])
    lines.append("rpace pace 0 1meg")
    lines.append("* the first rising CLK edge (the deck's clock source and its .control part read these)")
    lines.append(f".param t_first={FIRST_RISE:.0f}n")
    lines.append(f".csparam t_first_cs={FIRST_RISE * 1e-9:g}")
    lines.append("* from initial conditions (benches/inc/reg_ic.inc)")
    lines.append(f".tran 0.1n {stop:.0f}n 0 {TMAX}n uic")
    return lines


def all_files():
    files = {}
    files.update(macro_files(40))
    files.update(power_files(10))
    files.update(parity_files())
    files["hold_force.inc"] = hold_force_lines()
    files["hold_pace.inc"] = hold_pace_lines()
    return {os.path.join(INC, name): "\n".join(lines) + "\n" for name, lines in files.items()}


def short_run(clocks, folder):
    """A macro run of `clocks` clocks in `folder`: its includes and a copy of the deck reading them."""
    os.makedirs(folder, exist_ok=True)
    for name, lines in macro_files(clocks).items():
        with open(os.path.join(folder, name), "w") as f:
            f.write("\n".join(lines) + "\n")
    with open(os.path.join(ROOT, "benches", "macro.sp")) as f:
        deck = f.read()
    rel = os.path.relpath(os.path.abspath(folder), ROOT)
    deck = deck.replace("benches/inc/macro_", rel + "/macro_")
    with open(os.path.join(folder, "macro.sp"), "w") as f:
        f.write(deck)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="compare with the committed includes")
    ap.add_argument("--clocks", type=int, help="a shorter macro run (with --dir)")
    ap.add_argument("--dir", help="folder for the shorter run")
    args = ap.parse_args(argv)
    if args.clocks is not None:
        if not args.dir or args.clocks < 3:
            ap.error("--clocks N (N >= 3) needs --dir")
        short_run(args.clocks, args.dir)
        return 0
    stale = []
    for rel, text in all_files().items():
        path = os.path.join(ROOT, rel)
        if args.check:
            try:
                with open(path) as f:
                    same = f.read() == text
            except OSError:
                same = False
            if not same:
                stale.append(rel)
        else:
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as f:
                f.write(text)
    for rel in stale:
        print(f"{rel}: differs from what {SCRIPT} writes", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
