"""The entropy command: the latch-array model's min-entropy after trim, at one corner and sample.

    python3 -m ridge.entropy            (a signoff command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST,
                                         SIGNOFF_DIR, SIGNOFF_SEED from signoff)

1. Transistors (ridge.char; extracted ridge_array16, this corner's models and mismatch sample), at
   25 C (the trim temperature), -20 C and 85 C, on a bench island at each code's voltage:
   - every unit's balance skew from two transients with all 32 units in each (zero applied skew;
     then RN 3 ps after SN, 30 ps for units 24-31: the law's large-skew end), through the delay law
     (ridge.delay_law) whose tau and xc each condition's units give, each unit with its own t0;
   - the noise as skew at each code: .noise of one unit at its switching threshold (vnd, the white
     part over the regeneration's band, and gd), and the skew that a static current into Q moves
     each unit by (a third transient at codes 0 and 7, 60 nA from the SN edge; between them the
     skew per current is interpolated linearly in the code): sigma_n = sqrt(2) * (ds/di) * in_d,
     in_d = sqrt(2) vnd gd, the per-node current whose offset times sqrt(2) is vnd. An estimate:
     ngspice has no periodic noise analysis, and the reset's sampled noise is left out (less
     noise: fewer random latches, a lower figure).
2. The model (ridge.model): each unit's 24 skews (8 codes x 3 temperatures) as one vector; 100 dies
   of 128 latches drawn from the units' mean and covariance with a fixed seed; trim once at 25 C on
   the counts of 4,096 clocks (ridge.trim); SP 800-90B most-common-value min-entropy of 1,000,000
   raw bits at -20, 25 and 85 C at that code (ridge.estimator); hmin_95, the sixth-lowest of the
   dies' lowest figures over the three temperatures.

Prints (all model figures): hmin_95; hmin_95_m20, hmin_95_25, hmin_95_85 (the sixth-lowest at each
temperature, for reference only); the trim codes; per code at 25 C sigma_s_ps_cK, mean_s_ps_cK,
sigma_n_ps_cK, ktc_ps_cK (sqrt(kT/Cd) of the node as skew), tau_ps_cK; at -20 C sigma_s_m20_ps_c0
and sigma_n_m20_ps_c0; lnsum_6th (sum ln 1/|1-2p| of the sixth-lowest die at its code and its
worst temperature) and lnsum_6th_code0 (the same die at code 0: before trim); F2's checks
corr_adj_units / corr_adj_model (lowest adjacent-code correlation, 25 C) and trim_gain_units /
trim_gain_model (latches won by the best code over code 0, per 128; the units' figure is one draw
of 32 latches scaled by 4, so trim_gain_model_sd32, the model's spread over dies of 32 latches
scaled alike, is printed beside it); and the fits' worst rms residual. Writes entropy.json (the figures and curves for the datasheet's plots) into its folder.
Exits non-zero, with no figure, when a simulation fails, a transient has fewer than 8 resolved
units, or a fit's rms residual passes 60 ps.
"""
import json
import math
import os
import sys

import numpy as np

from ridge import char, delay_law, model

SKEW_A, SKEW_BIG = 3.0, 30.0      # ps, the second transient's applied skews
BIG_UNITS = range(24, 32)
I_TEST = 60e-9                    # A into Q: moves a unit by about a third of sigma_n
K_B = 1.380649e-23
RMS_MAX_PS = 60.0
SEED_BASE = 20261225              # the model's draws: fixed, per corner and sample (below)


def temp_name(t):
    return ("m%d" % -t) if t < 0 else ("%d" % t)


def plan_for(temp):
    z = [0.0] * char.UNITS
    plan = []
    sa = [SKEW_BIG if u in BIG_UNITS else SKEW_A for u in range(char.UNITS)]
    for k in range(char.CODES):
        plan.append((k, f"t{temp_name(temp)}_c{k}_s0", z, z))
        plan.append((k, f"t{temp_name(temp)}_c{k}_sa", sa, z))
        if k in (0, char.CODES - 1):
            plan.append((k, f"t{temp_name(temp)}_c{k}_inj", z, [I_TEST] * char.UNITS))
    return plan


def characterise(folder, header, netlist, temp):
    """Per code: the fit, the units' skews, the skew per current (codes 0 and 7), the noise."""
    plan = plan_for(temp)
    char.run(folder, f"skew_{temp_name(temp)}", char.skew_deck(header, netlist, temp, plan))
    log = char.run(folder, f"noise_{temp_name(temp)}", char.noise_deck(header, netlist, temp, range(char.CODES)))
    noise = char.read_noise(log, range(char.CODES))
    out = {}
    for k in range(char.CODES):
        vh = char.code_voltage(k) / 2
        base = os.path.join(folder, f"t{temp_name(temp)}_c{k}")
        z = [0.0] * char.UNITS
        sa = next(p[2] for p in plan if p[0] == k and p[1].endswith("_sa"))
        d0, r0, v0 = char.read_transient(base + "_s0.txt", z, vh)
        d1, r1, _ = char.read_transient(base + "_sa.txt", sa, vh)
        f = delay_law.fit(d0, r0, sa, d1, r1)
        if f["rms"] > RMS_MAX_PS:
            raise RuntimeError(f"{temp} C code {k}: the delay law's rms residual is {f['rms']:.1f} ps")
        f["visl_edge"] = v0
        if os.path.exists(base + "_inj.txt"):
            di, ri, _ = char.read_transient(base + "_inj.txt", z, vh)
            # each unit through its own t0 (a unit whose t0 is unknown takes the common one)
            t0u = np.where(np.isnan(f["t0u"]), f["t0"], f["t0u"])
            s0i = -ri * np.where(np.isnan(di), 0.0, delay_law.distance(np.nan_to_num(di, nan=1e9), t0u, f["tau"], f["xc"]))
            near = np.abs(f["s0"]) < 1.0
            if near.sum() < 4:
                raise RuntimeError(f"{temp} C code {k}: fewer than 4 units within 1 ps of balance")
            f["ps_per_a"] = float(np.median((s0i - f["s0"])[near]) / I_TEST)
        f["noise"] = noise[k]
        out[k] = f
    for k in range(char.CODES):                       # the skew per current between codes 0 and 7
        a, b = out[0]["ps_per_a"], out[char.CODES - 1]["ps_per_a"]
        out[k].setdefault("ps_per_a", a + (b - a) * k / (char.CODES - 1))
    kt = K_B * (273.15 + temp)
    for k, f in out.items():
        n = f["noise"]
        vnd = math.sqrt(n["bd"] * n["zint"])
        conv = abs(f["ps_per_a"]) * 2.0 * n["gd"]     # ps per volt of Q - QB offset
        f["sigma_n"] = conv * vnd                     # = sqrt(2) |ds/di| in_d, in_d = sqrt(2) vnd gd
        f["ktc"] = conv * math.sqrt(kt / n["cd"])
    return out


def main():
    folder, header, netlist = char.signoff_env("entropy")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    temps = list(model.TEMPS)
    ch = {t: characterise(folder, header, netlist, t) for t in temps}

    # one vector a unit: 3 temperatures x 8 codes
    vec = np.stack([np.concatenate([ch[t][k]["s0"] for k in range(char.CODES)]).reshape(char.CODES, -1).T
                    for t in temps], axis=1)                         # units x T x 8
    units = vec.reshape(char.UNITS, -1)
    sig_n = np.array([[ch[t][k]["sigma_n"] for k in range(char.CODES)] for t in temps])
    mean, cov = model.vector_stats(units)
    rng = np.random.default_rng([SEED_BASE, sum(map(ord, corner)), sample])
    drawn = model.draw_latches(mean, cov, model.DIES * model.LATCHES, rng)
    skews = drawn.reshape(model.DIES, model.LATCHES, len(temps), char.CODES)
    res = model.run_dies(skews, sig_n, rng)

    h = res["h"]
    order = np.argsort(res["figure"], kind="stable")
    sixth = int(order[5])
    it = temps.index(model.TRIM_TEMP)
    worst_t = int(np.argmin(h[sixth]))
    p_units = model.p_one(vec, sig_n[None, :, :])                      # units x T x 8
    figs = {"hmin_95": res["hmin_95"]}
    for i, t in enumerate(temps):
        figs[f"hmin_95_{temp_name(t)}"] = float(np.sort(h[:, i])[5])
    for k in range(char.CODES):
        figs[f"trim_dies_c{k}"] = int(np.sum(res["code"] == k))
    for k in range(char.CODES):
        f = ch[model.TRIM_TEMP][k]
        figs[f"sigma_s_ps_c{k}"] = float(np.std(f["s0"], ddof=1))
        figs[f"mean_s_ps_c{k}"] = float(np.mean(f["s0"]))
        figs[f"sigma_n_ps_c{k}"] = f["sigma_n"]
        figs[f"ktc_ps_c{k}"] = f["ktc"]
        figs[f"tau_ps_c{k}"] = f["tau"]
    fm = ch[-20.0][0]
    figs["sigma_s_m20_ps_c0"] = float(np.std(fm["s0"], ddof=1))
    figs["sigma_n_m20_ps_c0"] = fm["sigma_n"]
    figs["sigma_ratio_m20_c0"] = figs["sigma_s_m20_ps_c0"] / figs["sigma_n_m20_ps_c0"]
    figs["lnsum_6th"] = float(res["ln_sum"][sixth, worst_t])
    figs["lnsum_6th_code0"] = float(res["ln_sum_code0"][sixth, worst_t])
    figs["corr_adj_units"] = model.adjacent_corr(units, temp_index=it)
    figs["corr_adj_model"] = model.adjacent_corr(drawn[:4096], temp_index=it)
    figs["trim_gain_units"] = model.trim_gain(p_units[None, :, it, :]) * model.LATCHES / char.UNITS
    figs["trim_gain_model"] = model.trim_gain(model.p_one(skews[:, :, it, :], sig_n[it][None, None, :]))
    # the units' gain is one draw of 32 latches (one unit counts 4 of 128): the model's own spread
    # over dies of 32 latches, scaled the same way, says how far apart the two may lie
    p32 = model.p_one(drawn[:, it * char.CODES:(it + 1) * char.CODES], sig_n[it][None, :])
    g32 = [model.trim_gain(p32[None, j * char.UNITS:(j + 1) * char.UNITS]) * model.LATCHES / char.UNITS
           for j in range(len(p32) // char.UNITS)]
    figs["trim_gain_model_sd32"] = float(np.std(g32, ddof=1))
    figs["fit_rms_ps"] = max(ch[t][k]["rms"] for t in temps for k in range(char.CODES))
    figs["visl_edge_err_mv"] = 1e3 * max(abs(ch[t][k]["visl_edge"] - char.code_voltage(k))
                                         for t in temps for k in range(char.CODES))
    for name, v in figs.items():
        print(f"{name} = {v:.6g}" if isinstance(v, float) else f"{name} = {v}")
    # the fits' ranges, for the record (a figure from a fit names its range)
    for t in temps:
        for k in range(char.CODES):
            f = ch[t][k]
            print(f"fit {temp_name(t)} C code {k}: t0 {f['t0']:.1f} ps, tau {f['tau']:.1f} ps, "
                  f"xc {f['xc']:.3g} ps, rms {f['rms']:.1f} ps, x {f['x_min']:.3g}-{f['x_max']:.3g} ps, "
                  f"local slope at 0.1 / 1 / 3 ps: "
                  + " / ".join("%.1f" % delay_law.local_slope(x, f["tau"], f["xc"]) for x in (0.1, 1, 3)))
    with open(os.path.join(folder, "entropy.json"), "w") as fj:
        json.dump({"corner": corner, "sample": sample, "label": "model", "temps": temps,
                   "figures": figs, "die_figure": list(map(float, res["figure"])),
                   "h": h.tolist(), "code": res["code"].tolist(),
                   "tau_ps": [[ch[t][k]["tau"] for k in range(char.CODES)] for t in temps],
                   "sigma_n_ps": sig_n.tolist(),
                   "sigma_s_ps": [[float(np.std(ch[t][k]["s0"], ddof=1)) for k in range(char.CODES)] for t in temps],
                   "unit_skews_ps": vec.tolist()}, fj)
    return 0


if __name__ == "__main__":
    sys.exit(main())
