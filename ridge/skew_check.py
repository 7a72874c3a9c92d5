"""The entropy command's balance skews checked against bisection, on the same units (recorded).

    python3 -m ridge.skew_check        (a signoff command bench: make skewcheck)

In one ngspice run of the skew deck (ridge.char; so on one mismatch draw), at 25 C and codes 0 and
7: the entropy command's two transients (zero applied skew; 3 ps, 30 ps for units 24-31) read
through the delay law fitted on them (ridge.delay_law), then each unit's balance skew by bisection
(bracket +-6 ps, 14 halvings: 0.7 fs), the method of the array's own bench and of make mismatch.
Prints, per code K: diff_rms_ps_cK and diff_max_ps_cK (law less bisection over the units whose
bisection stayed inside the bracket), diff_rms_near_ps_cK (over units within 1 ps of balance,
where a latch can be random), sigma_s_law_ps_cK and sigma_s_bisect_ps_cK, outside_cK (units
outside the bracket), and each unit's two figures. Exits non-zero when a run or a reading fails.
"""
import os
import re
import sys

import numpy as np

from ridge import char, delay_law
from ridge.entropy import BIG_UNITS, SKEW_A, SKEW_BIG

CODES = (0, 7)
TEMP = 25.0
BRACKET_PS, HALVINGS = 6.0, 14


def main():
    folder, header, netlist = char.signoff_env("skew_check")
    z = [0.0] * char.UNITS
    sa = [SKEW_BIG if u in BIG_UNITS else SKEW_A for u in range(char.UNITS)]
    plan = []
    for k in CODES:
        plan += [(k, f"c{k}_s0", z, z), (k, f"c{k}_sa", sa, z)]
    log = char.run(folder, "skew_check",
                   char.skew_deck(header, netlist, TEMP, plan, [(k, BRACKET_PS, HALVINGS) for k in CODES]))
    for k in CODES:
        vh = char.code_voltage(k) / 2
        d0, r0, _ = char.read_transient(os.path.join(folder, f"c{k}_s0.txt"), z, vh)
        d1, r1, _ = char.read_transient(os.path.join(folder, f"c{k}_sa.txt"), sa, vh)
        f = delay_law.fit(d0, r0, sa, d1, r1)
        bis = np.full(char.UNITS, np.nan)
        for m in re.finditer(rf"^bisect code {k} unit (\d+) = (\S+)$", log, re.M):
            bis[int(m.group(1))] = float(m.group(2))
        m = re.search(rf"^bisect code {k} outside = (\S+)$", log, re.M)
        if m is None or np.isnan(bis).any():
            raise RuntimeError(f"code {k}: the bisection's figures are missing")
        inside = np.abs(bis) < BRACKET_PS * 0.999
        diff = (f["s0"] - bis)[inside]
        near = inside & (np.abs(bis) < 1.0)
        print(f"diff_rms_ps_c{k} = {np.sqrt(np.mean(diff ** 2)):.6g}")
        print(f"diff_max_ps_c{k} = {np.max(np.abs(diff)):.6g}")
        print(f"diff_rms_near_ps_c{k} = {np.sqrt(np.mean((f['s0'] - bis)[near] ** 2)):.6g}")
        print(f"near_units_c{k} = {int(near.sum())}")
        print(f"sigma_s_law_ps_c{k} = {np.std(f['s0'], ddof=1):.6g}")
        print(f"sigma_s_bisect_ps_c{k} = {np.std(bis, ddof=1):.6g}")
        print(f"outside_c{k} = {int(float(m.group(1)))}")
        print(f"fit code {k}: t0 {f['t0']:.1f} ps, tau {f['tau']:.1f} ps, xc {f['xc']:.3g} ps, rms {f['rms']:.1f} ps")
        for u in range(char.UNITS):
            print(f"unit {u} code {k}: law {f['s0'][u]:+.4f} ps, bisection {bis[u]:+.4f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
