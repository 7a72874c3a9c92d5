"""Transistor-level characterisation of the latch units for the model (extracted array, ngspice).

Typed here at run time (regular decks, never committed): decks that include signoff's header
($SIGNOFF_HEADER: models, corner, mismatch sample) and netlist ($SIGNOFF_NETLIST: the extracted
ridge_array16, the schematic ridge_xor2 and ridge_tgate), run in the command's own folder.

Skew deck: two extracted ridge_array16, 32 units, on a bench island at the code's voltage (10 ohm
into 30 pF of cap_cmim, as the array's own bench). Each unit's SN and RN come from their own
sources (80 ps edges through 100 ohm), RN `sk` after SN, and its taps drive their next stages as in
the bank: each T1 output (QX, BX) one XOR input (the XOR's other input low), each T2 output (QO, BO)
one transmission gate (off). Each transient starts from the operating point in reset, the
state that the array's own bench and the mismatch bisection start from (a start from 0 V with the
island charged left the latches' inner stack nodes, which charge through a device near cut-off,
unsettled at the edge, and moved the units' delays by up to 0.56 ns at ss, -20 C). The order of
the elements matters to the operating point's convergence on some mismatch samples at -20 C
(sources, then each array, then its loads: converged; loads beside each unit: gmin and source
stepping failed and ngspice's transient fall-back took 30-40 s). A static current `ij` into a unit's Q from the SN edge on (0 unless a
transient asks for it). Noise off (ngspice's devices are silent in transient). Both decks
give every node 1e12 ohm to ground (rshunt): inside the XOR loads, a node between two off NMOS
floats at -20 C and the operating point then failed on some mismatch samples; 1 pA at 1 V is far
below the latch's currents and its noise far below the latch's. A transient's
waveforms (QX and BX of every unit) are written with wrdata; a unit's delay is read from the first
of QX or BX rising through half the island, from the 50% point of its earlier input's edge, and
its direction is +1 where QX rose (SN won: Q fell), -1 where BX rose.

Noise deck: one unit of an extracted ridge_array16 at its metastable point (SN = RN = island: both
NANDs at their switching threshold), its Q and QB joined at DC only by a 1 GH inductor, a 1 A ac
current from QB into Q (the differential mode, the mode that regenerates), the other 15 units in
reset; loads as above. From .ac (1 MHz-100 GHz; below 1 MHz |Zd| is flat and adds under 0.1%
to the integral): Zd(f); gd = -Re(1/Zd) and Cd = Im(1/Zd)/(2 pi f) at 100 MHz; from .noise: Bd,
the port's white input-referred current density (A^2/Hz), from 100 MHz and 1 GHz
(S(f) = A/f + B); vnd^2 = Bd * integral |Zd|^2 df (the variance of the initial Q - QB offset that
the white noise leaves from the release on; an estimate: ngspice has no periodic noise analysis).
"""
import os
import subprocess

import numpy as np

UNITS = 32
CODES = 8
V0, STEP = 0.95, 0.0357          # island code k: 0.95 V + k x 35.7 mV (the regulator's nominal)
T0_NS, TEDGE_PS = 0.2, 80.0
TSTOP_NS = 2.2                   # 2.0 ns after the edge: a unit still balanced then lies within
                                 # about exp(-1800/tau) ps of its balance point


def signoff_env(name, *more):
    """The folder, header and netlist that signoff gives a command bench (and the values of the
    variables named in more); exits with 2 and a message where one is not set."""
    keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") + more
    vals = [os.environ.get(k) for k in keys]
    if not all(vals):
        raise SystemExit(f"{name}: {', '.join(keys)} must be set")
    return vals


def code_voltage(k):
    return V0 + k * STEP


def _pins(a, p):
    return " ".join(f"{p}{16 * a + u}" for u in range(16))


def _spiceinit(folder):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            f.write(f"osdi {pdk}/{m}.osdi\n")


def skew_deck(header, netlist, temp, plan, bisect=()):
    """The skew deck. plan: list of (code, name, skews_ps[32], currents_A[32]), run in order;
    bisect: list of (code, bracket_ps, halvings), run after the plan in the same ngspice run (so on
    the same mismatch draw): every unit's balance skew by bisection, all units together, as the
    array's own bench finds it (the bracket's ends must resolve opposite ways in every unit)."""
    L = ["Ridge characterisation: 32 units of two extracted ridge_array16 on a bench island "
         "(typed by ridge/char.py)",
         f".include {header}", f".temp {temp}", f".include {netlist}",
         ".param visl=0.95 t0=%gn tedge=%gp" % (T0_NS, TEDGE_PS),
         ".param " + " ".join(f"sk{u}=0" for u in range(UNITS)),
         ".param " + " ".join(f"ij{u}=0" for u in range(UNITS)),
         "Vsup vsup 0 {visl}", "Rsup vsup isl 10", "xcl isl 0 cap_cmim w=100u l=100u m=2"]
    for a in range(2):
        for u in range(16 * a, 16 * a + 16):
            L += [f"Vsn{u} sns{u} 0 pwl(0 0 {{t0}} 0 {{t0+tedge}} {{visl}})",
                  f"Vrn{u} rns{u} 0 pwl(0 0 {{t0+sk{u}}} 0 {{t0+sk{u}+tedge}} {{visl}})",
                  f"Rsn{u} sns{u} sn{u} 100", f"Rrn{u} rns{u} rn{u} 100",
                  f"Ij{u} 0 xa{a}.q{u - 16 * a} pwl(0 0 {{t0}} 0 {{t0+1p}} {{ij{u}}})"]
        L.append(f"xa{a} {_pins(a, 'sn')} {_pins(a, 'rn')} {_pins(a, 'qx')} {_pins(a, 'qo')} "
                 f"{_pins(a, 'bx')} {_pins(a, 'bo')} isl 0 ridge_array16")
        for u in range(16 * a, 16 * a + 16):
            L += [f"xxq{u} qx{u} 0 yq{u} isl 0 ridge_xor2", f"xxb{u} bx{u} 0 yb{u} isl 0 ridge_xor2",
                  f"xgq{u} qo{u} 0 0 isl isl 0 ridge_tgate", f"xgb{u} bo{u} 0 0 isl isl 0 ridge_tgate"]
    vecs = " ".join(f"v(qx{u}) v(bx{u})" for u in range(UNITS)) + " v(isl)"
    L += [".options method=gear reltol=1e-4 rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale",
          "set wr_vecnames", f"save {vecs}"]
    for code, name, skews, cur in plan:
        L.append(f"alterparam visl = {code_voltage(code):.6f}")
        for u in range(UNITS):
            L.append(f"alterparam sk{u} = {skews[u] * 1e-12:.6e}")
            L.append(f"alterparam ij{u} = {cur[u]:.6e}")
        L += ["reset", f"tran 5p {TSTOP_NS}n 0 20p", f"wrdata {name}.txt {vecs}", "destroy all"]
    for code, brk, halvings in bisect:
        L += [f"alterparam visl = {code_voltage(code):.6f}"]
        L += [f"alterparam ij{u} = 0" for u in range(UNITS)]
        L += ["setplot const", f"let lo = vector({UNITS})*0 - {brk * 1e-12:.6e}",
              f"let hi = vector({UNITS})*0 + {brk * 1e-12:.6e}", f"let qhi = vector({UNITS})",
              "let bad = 0", "let step = 0", f"while step < {halvings + 2}",
              "  if step = 0", "    let sk = lo", "  end", "  if step = 1", "    let sk = hi", "  end",
              "  if step > 1", "    let sk = (lo + hi)/2", "  end", "  let i = 0", f"  while i < {UNITS}",
              "    let m = sk[i]", "    alterparam sk$&i = $&m", "    let i = i + 1", "  end",
              "  reset", f"  tran 5p {TSTOP_NS}n 0 20p", "  let i = 0", f"  while i < {UNITS}",
              "    let vq = v(qx$&i)", "    let qhi[i] = vq[length(vq)-1]", "    let i = i + 1", "  end",
              "  destroy all", "  setplot const", "  let i = 0", f"  while i < {UNITS}",
              f"    if qhi[i] > {code_voltage(code) / 2:.5f}", "      let side = 1", "    else",
              "      let side = 0", "    end",
              "    if step = 0", "      let bad = bad + side", "    end",
              "    if step = 1", "      let bad = bad + 1 - side", "    end",
              "    if step > 1", "      if side = 1", "        let hi[i] = sk[i]", "      else",
              "        let lo[i] = sk[i]", "      end", "    end", "    let i = i + 1", "  end",
              "  let step = step + 1", "end",
              "let mid = (lo + hi)/2*1e12", "let i = 0", f"while i < {UNITS}", "  let s = mid[i]",
              f"  echo bisect code {code} unit $&i = $&s", "  let i = i + 1", "end",
              f"echo bisect code {code} outside = $&bad"]
    L += ["quit 0", ".endc", ".end"]
    return "\n".join(L) + "\n"


def noise_deck(header, netlist, temp, codes):
    """The noise deck: one unit at its metastable point, .ac and .noise at each code."""
    L = ["Ridge characterisation: noise of one latch unit at its switching threshold "
         "(typed by ridge/char.py)",
         f".include {header}", f".temp {temp}", f".include {netlist}",
         ".param visl=0.95", "Vsup isl 0 {visl}",
         "Rsn isl sn0 1k", "Rrn isl rn0 1k"]
    for u in range(1, 16):
        L += [f"Rsn{u} 0 sn{u} 1k", f"Rrn{u} 0 rn{u} 1k"]
    for u in range(16):
        L += [f"xxq{u} qx{u} 0 yq{u} isl 0 ridge_xor2", f"xxb{u} bx{u} 0 yb{u} isl 0 ridge_xor2",
              f"xgq{u} qo{u} 0 0 isl isl 0 ridge_tgate", f"xgb{u} bo{u} 0 0 isl isl 0 ridge_tgate"]
    L += [f"xa0 {_pins(0, 'sn')} {_pins(0, 'rn')} {_pins(0, 'qx')} {_pins(0, 'qo')} "
          f"{_pins(0, 'bx')} {_pins(0, 'bo')} isl 0 ridge_array16",
          "Vpq q xa0.q0 0", "Vpb qb xa0.qb0 0", "Ldc q qb 1e9", "Idm qb q dc 0 ac 1",
          "* KLU breaks .noise: the sparse solver here", ".options sparse rshunt=1e12", ".control",
          "set num_threads=1"]
    for j, k in enumerate(codes):
        L += [f"alterparam visl = {code_voltage(k):.6f}", "reset", "op",
              "let dq = v(q) - v(qb)", f"echo code {k} vq = $&v(q) dq = $&dq",
              "ac dec 20 1Meg 100G",
              "let zd = v(q) - v(qb)", "let yd = 1/zd", "let fr = real(frequency)",
              "let cd = imag(yd[40])/(2*pi*fr[40])", "let gd = -real(yd[40])",
              "let zd0 = mag(zd[0])", "let zd2 = mag(zd)*mag(zd)", "let np = length(fr)",
              "let zint = 0", "let i = 1", "while i < np",
              "  let zint = zint + 0.5*(zd2[i] + zd2[i-1])*(fr[i] - fr[i-1])", "  let i = i + 1", "end",
              f"echo code {k} cd = $&cd gd = $&gd zd0 = $&zd0 zint = $&zint",
              "noise v(q,qb) Idm dec 10 100Meg 1G", f"setplot noise{2 * j + 1}",
              "let sdn2 = inoise_spectrum*inoise_spectrum", "let g1 = real(frequency[0])",
              "let g2 = real(frequency[10])", "let bd = (g2*sdn2[10] - g1*sdn2[0])/(g2 - g1)",
              f"echo code {k} bd = $&bd", "setplot const"]
    L += ["quit 0", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run(folder, name, text):
    """Write a deck into folder and run ngspice there (one thread); raise on a failed run."""
    _spiceinit(folder)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    out = open(os.path.join(folder, name + ".log")).read()
    if rc != 0:
        raise RuntimeError(f"ngspice exited {rc} on {deck}")
    for bad in ("Transient solution failed", "simulation(s) aborted", "Error: ", "timestep too small"):
        if bad in out:
            raise RuntimeError(f"{deck}: ngspice reports '{bad}'")
    return out


def read_transient(path, skews, vhalf):
    """(delay_ps, direction, island_at_edge_V) of each unit from a wrdata file; delay nan where
    none resolved."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 + 2 * UNITS or names[0] != "time":
        raise ValueError(f"{path}: not the {2 * UNITS} waveforms of the skew deck")
    t = data[:, 0]
    if t[-1] < TSTOP_NS * 1e-9 * 0.999:
        raise ValueError(f"{path}: the transient stopped at {t[-1]:.3e} s")
    dl = np.full(UNITS, np.nan)
    dr = np.zeros(UNITS)
    for u in range(UNITS):
        best = None
        for j, sign in ((1 + 2 * u, 1.0), (2 + 2 * u, -1.0)):
            v = data[:, j]
            idx = np.nonzero((v[:-1] < vhalf) & (v[1:] >= vhalf))[0]
            if idx.size:
                i = idx[0]
                tc = t[i] + (vhalf - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
                if best is None or tc < best[0]:
                    best = (tc, sign)
        if best is not None:
            tref = (T0_NS * 1e-9) + TEDGE_PS * 0.5e-12 + min(0.0, skews[u]) * 1e-12
            dl[u] = (best[0] - tref) * 1e12
            dr[u] = best[1]
    visl_edge = float(np.interp(T0_NS * 1e-9, t, data[:, -1]))
    return dl, dr, visl_edge


def read_noise(log, codes):
    """Per code: vq, dq, cd, gd, zd0, zint, bd from the noise deck's echoes; raise if one is missing."""
    vals = {}
    for line in log.splitlines():
        w = line.split()
        if len(w) > 3 and w[0] == "code":
            k = int(w[1])
            for i in range(2, len(w) - 2):
                if w[i + 1] == "=":
                    vals.setdefault(k, {})[w[i]] = float(w[i + 2])
    out = {}
    for k in codes:
        d = vals.get(k, {})
        for key in ("vq", "dq", "cd", "gd", "zd0", "zint", "bd"):
            if key not in d or not np.isfinite(d[key]):
                raise ValueError(f"noise deck: {key} missing at code {k}")
        if d["cd"] <= 0 or d["gd"] <= 0 or d["bd"] <= 0 or d["zint"] <= 0:
            raise ValueError(f"noise deck: code {k} does not regenerate or has no white noise ({d})")
        out[k] = d
    return out
