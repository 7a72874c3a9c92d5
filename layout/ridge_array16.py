#!/usr/bin/env python3
"""ridge_array16: draws the latch array of Ridge (IHP SG13G2) as a GDS file.

    python3 layout/ridge_array16.py [--out build/layout/ridge_array16.gds] [--set cross_n_w=1.2 ...]

Drawn with gdstk (Ridge design review, R15; KLayout stays for DRC, LVS and the PNG): every device
is drawn from rectangles here (the kit's PCell geometry: 0.30 um contact regions, 0.16 um contacts,
dog-bone regions under 0.30 um of width), so the script needs neither the kit's PCell library nor
KLayout, and the two NANDs of a latch are exact mirror images by construction (the right half is
the left half reflected). Coordinates are in um on a 1 nm database unit.

Floorplan of one unit (one latch with its two taps), mirror-symmetric about its centre line:
  bottom  VSS rail (Metal1) over a substrate tie strip
          NMOS row, tops on the channel:   T2  T1  cross  clock | clock  cross  T1  T2
          channel: gate contacts (one row), the cross-coupling on Metal2, Q and QB on Metal1
          PMOS row in the N-well, bottoms on the channel, same columns (each shares its gate poly)
  top     VISL rail (Metal1) over an N-well tie strip
Left half: NAND A (output Q, clock SN) and the tap on Q; right half: NAND B (QB, RN) and the tap
on QB. The cross-coupling runs on two Metal2 tracks, Q's above the gate-contact row and QB's below
it by the same distance, so both routes have the same lengths of Metal1 and Metal2 and the same
vias. The array is 18 units in a row: an edge dummy (SN = RN = VSS), units 0-15, an edge dummy.
Ports are labelled on Metal1 in the top cell: SNi, RNi on the clock gate contacts, QXi/BXi on the
T1 outputs, QOi/BOi on the T2 outputs, VISL and VSS on the rails.

Sizes come from SIZES below (the values of circuit/ridge_latch.spice at mx = 8, mc = 4 and of
circuit/ridge_tap.spice); --set NAME=VALUE changes one (um) for a tau attempt, with the circuit
files changed to the same values.
"""
import argparse
import math
import sys
from pathlib import Path

import gdstk

# Device sizes (um): width, length. Keep equal to circuit/ridge_latch.spice (mx = 8, mc = 4) and
# circuit/ridge_tap.spice, which LVS compares against the drawing.
SIZES = {
    "cross_n_w": 2.4, "cross_n_l": 0.4,     # XMNXA/XMNXB
    "cross_p_w": 3.6, "cross_p_l": 0.13,    # XMPXA/XMPXB
    "clock_n_w": 2.4, "clock_n_l": 0.13,    # XMNCA/XMNCB
    "clock_p_w": 0.15, "clock_p_l": 0.13,   # XMPCA/XMPCB
    "tap_n_w": 0.15, "tap_n_l": 0.13,       # XMN1/XMN2 of ridge_tap
    "tap_p_w": 0.3, "tap_p_l": 0.13,        # XMP1/XMP2 of ridge_tap
}

# GDS layers of the kit (libs.tech/klayout/tech/sg13g2.map)
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (19, 0), (10, 0)
M1_LABEL = (8, 25)

UNITS = 16
GAP = 0.35          # Activ to Activ between columns
MARGIN = 0.3        # Activ to the unit's outer edge
Y_NMOS = 1.0        # bottom of the NMOS row (its tallest device)
RAIL = 0.6          # rail width (Metal1)
LIFT = 0.5          # extra channel height: keeps QB's Metal2 track (below the gate contacts) away
                    # from the tops of the na/nb contact columns, whose fall on the clock edge
                    # kicks it; at tt, extracted: 0.38 ps of skew with none, 0.16 ps with 0.5 um,
                    # 0.11 ps with 0.8 um, for 0.15 and 0.24 fF more on each latch node


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2)),
                                      layer=layer[0], datatype=layer[1]))

    def cont(self, x, y, layer=CONT, size=0.16):
        x, y = round(x * 200) / 200, round(y * 200) / 200      # centres on the 5 nm grid
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        """Via1 with 0.05 um of Metal1 and Metal2 on every side."""
        self.cont(x, y, VIA1, 0.19)
        self.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def label(self, text, x, y):
        # anchored south-west: the text starts at its point, as KLayout shows a text without presentation
        self.cell.add(gdstk.Label(text, (x, y), anchor="sw", layer=M1_LABEL[0], texttype=M1_LABEL[1]))


def mos(d, gc, y0, w, l, top_aligned=False):
    """One MOS, one finger, gate centred on x = gc. y0 is the bottom of its Activ (or the top, when
    top_aligned). Returns the x of its left and right contact columns and the y span of its regions."""
    dog = w < 0.3                      # dog-bone: 0.30 um contact regions around a narrow channel
    inner = 0.37 if dog else 0.34      # contact region edge to gate, kit PCell
    x0 = gc - l / 2 - inner
    h = 0.3 if dog else w
    if top_aligned:
        y0 -= h
    xl, xr = x0 + 0.15, gc + l / 2 + inner - 0.3 + 0.15
    if dog:
        yc = y0 + 0.15
        d.box(ACTIV, x0, y0, x0 + 0.3, y0 + 0.3)
        d.box(ACTIV, xr - 0.15, y0, xr + 0.15, y0 + 0.3)
        d.box(ACTIV, x0, yc - w / 2, xr + 0.15, yc + w / 2)
        d.box(GATPOLY, gc - l / 2, yc - w / 2 - 0.18, gc + l / 2, yc + w / 2 + 0.18)
        for x in (xl, xr):
            d.cont(x, yc)
            d.box(METAL1, x - 0.08, y0 + 0.02, x + 0.08, y0 + 0.28)
        poly = (yc - w / 2 - 0.18, yc + w / 2 + 0.18)
    else:
        d.box(ACTIV, x0, y0, xr + 0.15, y0 + w)
        d.box(GATPOLY, gc - l / 2, y0 - 0.18, gc + l / 2, y0 + w + 0.18)
        n = int((w - 0.30) / 0.36) + 1
        for x in (xl, xr):
            for i in range(n):
                d.cont(x, y0 + 0.15 + (i * (w - 0.30) / (n - 1) if n > 1 else (w - 0.30) / 2))
            d.box(METAL1, x - 0.08, y0, x + 0.08, y0 + w)
        poly = (y0 - 0.18, y0 + w + 0.18)
    return {"xl": xl, "xr": xr, "y": (y0, y0 + h), "poly": poly, "left": x0, "right": xr + 0.15, "l": l}


def extent(w, l):
    """Half the x extent of a one-finger device about its gate centre."""
    return l / 2 + (0.37 if w < 0.3 else 0.34) + (0.0 if w < 0.3 else 0.0)


def geometry(s):
    """Column gate centres (x from the unit's left edge) and the rows' y, from the sizes."""
    cols = [("t2", "tap"), ("t1", "tap"), ("cross", "cross"), ("clock", "clock")]
    gc, x = {}, MARGIN
    for name, kind in cols:
        half = max(extent(s[f"{kind}_n_w"], s[f"{kind}_n_l"]), extent(s[f"{kind}_p_w"], s[f"{kind}_p_l"]))
        gc[name] = x + half
        x = gc[name] + half + GAP
    hw = max(gc["clock"] + extent(s["clock_n_w"], s["clock_n_l"]), gc["clock"] + 0.45) + 0.25
    n_top = Y_NMOS + max(max(s["tap_n_w"], 0.3), s["cross_n_w"], s["clock_n_w"])
    g = {"gc": gc, "hw": round(hw * 200) / 200, "n_top": n_top}
    g["y_gate"] = n_top + 0.85 + LIFT   # gate contact row (centre)
    g["y_qb"] = g["y_gate"] - 0.5       # Metal2 track of the QB cross route
    g["y_q"] = g["y_gate"] + 0.5        # Metal2 track of the Q cross route
    g["y_qh"] = (g["y_q"] + 0.35, g["y_q"] + 0.55)   # Metal1 joining the PMOS drains to the Q line
    p_bottom = g["y_q"] + 0.75
    g["p_top"] = p_bottom + max(max(s["tap_p_w"], 0.3), s["cross_p_w"], max(s["clock_p_w"], 0.3))
    g["p_bottom"] = p_bottom
    g["height"] = g["p_top"] + 1.2
    return g


def half(d, s, g):
    """The left half of a unit (NAND A and the tap on Q), in unit coordinates (centre at x = 0).
    Returns the x of the Q line, of the QB gate contact and of the ports' shapes."""
    off = -g["hw"]
    gc = {k: v + off for k, v in g["gc"].items()}
    yg, y_rail_lo, y_rail_hi = g["y_gate"], RAIL, g["p_top"] + 0.4
    dev = {}
    for col, kind in (("t2", "tap"), ("t1", "tap"), ("cross", "cross"), ("clock", "clock")):
        # NMOS tops and PMOS bottoms on the channel, so that the gate poly and the drain lines that
        # cross it (latch nodes and tap outputs) stay short; the sources run out to the rails
        dev[col + "n"] = mos(d, gc[col], g["n_top"], s[f"{kind}_n_w"], s[f"{kind}_n_l"], top_aligned=True)
        dev[col + "p"] = mos(d, gc[col], g["p_bottom"], s[f"{kind}_p_w"], s[f"{kind}_p_l"])
        n, p = dev[col + "n"], dev[col + "p"]
        # gate poly from the NMOS up to the PMOS, and a contact to the right of the gate
        lc = min(n["l"], p["l"])
        d.box(GATPOLY, gc[col] - lc / 2, n["poly"][1] - 0.01, gc[col] + lc / 2, p["poly"][0] + 0.01)
        pc = gc[col] + lc / 2 + 0.235
        d.box(GATPOLY, gc[col] - lc / 2, yg - 0.15, pc + 0.15, yg + 0.15)
        d.cont(pc, yg)
        d.box(METAL1, pc - 0.15, yg - 0.15, pc + 0.15, yg + 0.15)
        dev[col + "pc"] = pc
    # sources to the rails: taps and clock NMOS on the right contact column, PMOS as listed
    for col in ("t2n", "t1n", "clockn"):
        x = dev[col]["xr"]
        d.box(METAL1, x - 0.08, y_rail_lo - 0.01, x + 0.08, dev[col]["y"][0] + 0.28)
    for col, side in (("t2p", "xr"), ("t1p", "xr"), ("crossp", "xr"), ("clockp", "xl")):
        x = dev[col][side]
        d.box(METAL1, x - 0.08, dev[col]["y"][1] - 0.28, x + 0.08, y_rail_hi + 0.01)
    # tap drains: a Metal1 line from the NMOS drain to the PMOS drain (left contact columns)
    for col in ("t2", "t1"):
        xn, xp = dev[col + "n"]["xl"], dev[col + "p"]["xl"]
        d.box(METAL1, min(xn, xp) - 0.08, dev[col + "n"]["y"][0] + 0.02, max(xn, xp) + 0.08, dev[col + "p"]["y"][1] - 0.02)
    # T2's gate (Y1) to T1's drain line; T1's gate (Q) to the Q line
    d.box(METAL1, dev["t2pc"], yg - 0.15, dev["t1n"]["xl"] + 0.08, yg + 0.15)
    xq = dev["crossn"]["xl"]
    d.box(METAL1, dev["t1pc"], yg - 0.15, xq + 0.08, yg + 0.15)
    # Q line: cross NMOS drain up to the Q bar, which joins the cross and clock PMOS drains
    y1, y2 = g["y_qh"]
    d.box(METAL1, xq - 0.08, dev["crossn"]["y"][1] - 0.2, xq + 0.08, y2)
    xpq = dev["crossp"]["xl"]
    d.box(METAL1, xpq - 0.08, y1, xpq + 0.08, dev["crossp"]["y"][0] + 0.2)
    xcq = dev["clockp"]["xr"]
    d.box(METAL1, xcq - 0.08, y1, xcq + 0.08, dev["clockp"]["y"][1] - 0.02)
    d.box(METAL1, xq - 0.08, y1, xcq + 0.08, y2)
    # na: cross NMOS source to clock NMOS drain, where both contact columns run
    xa, xb = dev["crossn"]["xr"], dev["clockn"]["xl"]
    yb = max(dev["crossn"]["y"][0], dev["clockn"]["y"][0])
    d.box(METAL1, xa - 0.08, yb + 0.1, xb + 0.08, yb + 0.4)
    return {"q": xq, "gate_pc": dev["crosspc"], "sn": (dev["clockpc"], yg),
            "y1": (dev["t1n"]["xl"], (g["n_top"] + yg) / 2), "y2": (dev["t2n"]["xl"], (g["n_top"] + yg) / 2),
            "clock_src": dev["clockn"]["xr"]}


def unit_cell(lib, s, g):
    """One latch unit with its two taps; returns the cell and the port places (unit coordinates)."""
    cell = lib.new_cell("ridge_unit")
    left = lib.new_cell("ridge_unit_half")
    h = half(Drawing(left), s, g)
    cell.add(gdstk.Reference(left))
    # NAND B: the mirror image about x = 0 (reflected across the x axis, then turned by 180 degrees)
    cell.add(gdstk.Reference(left, rotation=math.pi, x_reflection=True))
    d = Drawing(cell)
    # cross-coupling: Q on the upper Metal2 track to NAND B's gate, QB on the lower one to NAND A's;
    # each descends (or rises) 0.5 um of Metal1 to the gate contact row, so both routes are equal
    yg, yq, yqb = g["y_gate"], g["y_q"], g["y_qb"]
    xq, xp = h["q"], h["gate_pc"]        # both negative (left half)
    for x_from, x_to, y in ((xq, -xp, yq), (-xq, xp, yqb)):
        d.via1(x_from, y)
        d.via1(x_to, y)
        d.box(METAL2, x_from, y - 0.145, x_to, y + 0.145)
        d.box(METAL1, x_to - 0.15, y, x_to + 0.15, yg)
    return cell, h


def array(s, out):
    g = geometry(s)
    lib = gdstk.Library("LIB", unit=1e-6, precision=1e-9)
    top = lib.new_cell("ridge_array16")
    unit, h = unit_cell(lib, s, g)
    d = Drawing(top)
    pitch = 2 * g["hw"]
    n = UNITS + 2
    for k in range(n):
        top.add(gdstk.Reference(unit, (g["hw"] + k * pitch, 0)))
    width = n * pitch
    # rails, ties and wells over the whole row
    d.box(METAL1, 0, 0, width, RAIL)
    yv = g["p_top"] + 0.4
    d.box(METAL1, 0, yv, width, yv + RAIL)
    d.box(ACTIV, 0.3, 0.15, width - 0.3, 0.45)
    d.box(PSD, 0.15, 0.05, width - 0.15, 0.55)
    d.box(ACTIV, 0.3, yv + 0.15, width - 0.3, yv + 0.45)
    x = 0.45
    while x < width - 0.45:
        d.cont(x, 0.3)
        d.cont(x, yv + 0.3)
        x += 0.5
    d.box(PSD, -0.2, g["p_bottom"] - 0.3, width + 0.2, g["p_top"] + 0.3)
    d.box(NWELL, -0.4, g["p_bottom"] - 0.4, width + 0.4, yv + RAIL + 0.2)
    # edge dummies: SN and RN contacts tied to the clock NMOS source (VSS)
    for k in (0, n - 1):
        xc = g["hw"] + k * pitch
        for sign in (1, -1):
            xs = xc + sign * h["clock_src"]
            d.box(METAL1, xs - 0.08, g["n_top"] - 0.05, xs + 0.08, g["y_gate"])
    # ports, labelled on Metal1 in the top cell
    ym = (g["n_top"] + g["y_gate"]) / 2
    for i in range(UNITS):
        xc = g["hw"] + (i + 1) * pitch
        d.label(f"SN{i}", xc + h["sn"][0], h["sn"][1])
        d.label(f"RN{i}", xc - h["sn"][0], h["sn"][1])
        d.label(f"QX{i}", xc + h["y1"][0], h["y1"][1])
        d.label(f"QO{i}", xc + h["y2"][0], h["y2"][1])
        d.label(f"BX{i}", xc - h["y1"][0], h["y1"][1])
        d.label(f"BO{i}", xc - h["y2"][0], h["y2"][1])
    d.label("VSS", width / 2, RAIL / 2)
    d.label("VISL", width / 2, yv + RAIL / 2)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(f"ridge_array16: {width:.2f} x {g['height']:.2f} um, unit pitch {pitch:.2f} um -> {out}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=Path("build/layout/ridge_array16.gds"))
    ap.add_argument("--set", action="append", default=[], metavar="NAME=UM", help="change one device size")
    args = ap.parse_args(argv)
    sizes = dict(SIZES)
    for item in args.set:
        name, _, value = item.partition("=")
        if name not in sizes:
            sys.exit(f"ridge_array16: no size named {name!r}; sizes: {', '.join(sizes)}")
        sizes[name] = float(value)
    array(sizes, args.out)


if __name__ == "__main__":
    main()
