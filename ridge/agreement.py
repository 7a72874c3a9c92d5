"""The agreement command: the model's resolution delay against the transistors', skews 1-100 ps.

    python3 -m ridge.agreement           (a signoff command bench, at each locked corner)

At the corner's temperature, at codes 0 and 7, on the skew deck of ridge.char (32 units of two
extracted ridge_array16 on a bench island at the code's voltage, no mismatch):

1. The model's own characterisation, as the entropy command reads it: two transients with all
   units in each, the delay law's t0, tau and xc fitted so that each unit's balance skew, read
   from the first transient, predicts its delay in the second (ridge.delay_law.fit). Without
   mismatch the units share one balance skew, so the first transient applies skews spread over
   -3 to +3 ps (units 0-31 in steps of 0.19 ps, unit 0 at -3 ps) and the second the same plus
   3 ps (plus 30 ps for units 24-31), as the mismatch spreads them in the entropy command.
2. The transistors: unit 0 of the array (one latch in its extracted array) at input skews of
   1, 1.58, 2.51, ... 100 ps (11 points, RN after SN), one transient a skew; its delay from the
   50% point of SN's edge to the first of QX or BX through half the island.
3. The model at the same skews: d = t0 + tau ln(1 + xc / (s - s0)), s0 unit 0's balance skew from
   the characterisation. None of the 11 transistor points enters the fit.

Prints delay_error_pct (the largest |model - transistors| / transistors over both codes and all 11
skews), per code the fit's t0, tau, xc and rms, and each point's delays. Exits non-zero, with no
figure, when a simulation fails, unit 0 does not resolve SN's way at a compared skew, or a fit's
rms residual passes 60 ps.
"""
import os
import sys

import numpy as np

from ridge import char, delay_law

SPREAD = np.linspace(-3.0, 3.0, char.UNITS)
SKEW_A, SKEW_BIG = 3.0, 30.0
COMPARE = np.logspace(0.0, 2.0, 11)        # ps
CODES = (0, 7)
RMS_MAX_PS = 60.0


def main():
    folder, header, netlist, temp = char.signoff_env("agreement", "SIGNOFF_TEMP")
    temp = float(temp)
    z = [0.0] * char.UNITS
    s1 = list(SPREAD)
    s2 = [s + (SKEW_BIG if u >= 24 else SKEW_A) for u, s in enumerate(SPREAD)]
    plan = []
    for k in CODES:
        plan.append((k, f"c{k}_s1", s1, z))
        plan.append((k, f"c{k}_s2", s2, z))
        for j, s in enumerate(COMPARE):
            plan.append((k, f"c{k}_cmp{j}", [float(s)] * char.UNITS, z))
    char.run(folder, "agreement", char.skew_deck(header, netlist, temp, plan))
    worst = 0.0
    lines = []
    for k in CODES:
        vh = char.code_voltage(k) / 2
        base = os.path.join(folder, f"c{k}")
        d1, r1, _ = char.read_transient(base + "_s1.txt", s1, vh)
        d2, r2, _ = char.read_transient(base + "_s2.txt", s2, vh)
        f = delay_law.fit(d1, r1, s2, d2, r2, skews0=s1)
        if f["rms"] > RMS_MAX_PS:
            raise RuntimeError(f"code {k}: the delay law's rms residual is {f['rms']:.1f} ps")
        s0 = float(f["s0"][0])
        lines.append(f"fit code {k}: t0 {f['t0']:.1f} ps, tau {f['tau']:.1f} ps, xc {f['xc']:.3g} ps, "
                     f"rms {f['rms']:.1f} ps over x {f['x_min']:.3g}-{f['x_max']:.3g} ps; unit 0's s0 {s0:.4f} ps")
        for j, s in enumerate(COMPARE):
            d, r, _ = char.read_transient(f"{base}_cmp{j}.txt", [float(s)] * char.UNITS, vh)
            if not np.isfinite(d[0]) or r[0] != 1.0:
                raise RuntimeError(f"code {k}: unit 0 did not resolve SN's way at {s:.3g} ps")
            dm = float(delay_law.delay(s - s0, f["t0"], f["tau"], f["xc"]))
            err = abs(dm - d[0]) / d[0] * 100.0
            worst = max(worst, err)
            lines.append(f"code {k} skew {s:.3g} ps: transistors {d[0]:.2f} ps, model {dm:.2f} ps, {err:.2f}%")
        print(f"tau_ps_c{k} = {f['tau']:.6g}")
        print(f"fit_rms_ps_c{k} = {f['rms']:.6g}")
    for line in lines:
        print(line)
    print(f"delay_error_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
