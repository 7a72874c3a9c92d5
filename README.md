# Ridge

Ridge is a true random number source, a hard analog macro on IHP SG13G2 for an image-sensor chip
that signs its frames. Its entropy comes from the metastability of 128 cross-coupled NAND SR
latches, where one clock edge drives both inputs of each latch. All latch outputs are XORed, and one
flip-flop samples the parity at the end of each evaluate phase at 2.5 MHz. Latches, clock tree and
XOR tree run on an island supply regulated from the 3.0-3.6 V analog rail and trimmed by a 3-bit code
between 0.95 and 1.20 V: the production trim keeps the island code that gives the most latches that
resolve at random, and every latch output drives the same load, so that the observe path and the
neighbours' states do not tip it.

The architecture follows the latch-XOR generator of "Evaluation of Latch-based Physical Random Number
Generator Implementation on 40 nm ASICs" (Torii, Yamamoto, Matsumoto, TrustED 2016): 256 latches
XORed, 18.8 uW at 2.5 MHz, min-entropy 0.994-0.996 per bit from -20 to 85 C (its sections 3 and 4.2.3).

## Block diagram

```
 VDDA 3.0-3.6 V ─┬──────────────────────────────────────────────┐
 IBIAS 2 uA ─────┤ ridge_regulator                              │
 VREF 0.60 V ──RC┤ 5T OTA (hv) → Gm (hv NMOS + Rs) → PMOS diode  │ VISL 0.95-1.20 V (internal)
 TRIM[2:0] ──────┤ ⇒ PMOS pass ×K → VISL; CL cap_cmim + MOS      ├────────────┐
 (core, static)  │ decoupling; rhigh string, 8 taps, hv mux     │            │
                 └──────────────────────────────────────────────┘            │
 CLK ─┬─ delay ≥1 ns ─ island clock buffer ─ top tree ─→ 8 × ridge_bank ─────┤
 (core)│                                ┌ ridge_array16: 16 × ridge_latch  ┐
       │                                │ + taps, edge dummies; SN, RN pins│
       │                                └─────────┬──────────────┬─────────┘
       │          tap T1 (Q) → XOR 16→1; T2 → TG 16→1    tap T1 (QB) → shadow XOR; T2 → dummy TG
       │                     8→1 XOR → PAR (island)      TG 8→1 → OBS (island) ← SEL[6:0]
       │                           │                               │
       │                  ridge_lshift → D                  ridge_lshift → D
       └── inverter ──→ CK of two sg13g2_dfrbp_1 (core): Q → RND, Q → OBS
```

## Results

Locked rows of the specification (Ridge specification, Figures) and the project's own rows, which
guard the findings of the design reviews (`docs/review.md`). **extracted**: the run simulated the
drawn `ridge_array16` (8 of them in the core) through its capacitance-only extraction, which every
deck that instantiates the array does since the array is drawn; **schematic**: no drawn part is in
that bench. The regulator, trees and shifters are schematic everywhere. Every figure is from a
`signoff sim signoff/ridge.toml BENCH` run of this tree on 2026-12-25 (8 cores shared by up to
twelve runs), named in the last column; CI runs the whole sign-off again on every landing and
prints its own figures.

| row | limit | figure (worst first) | label, run | status |
|---|---|---|---|---|
@@ROWS@@

Everything open is listed in `signoff/pending`; a sign-off run of this tree ends SIGNOFF OPEN, not
PASS, until those rows are met and those parts are built.

The drawn array (`signoff run signoff/array.toml`, kind analog): DRC clean in the kit's KLayout
deck, LVS matched, extracted wiring about 2.8 fF a latch node; its own row array_skew (largest
systematic balance skew of the 16 extracted units, no mismatch) is 0.160 / 0.175 / 0.162 ps at
tt / ss / ff against at most 0.5 ps (0.0003 ps on the schematic); the planted layout fault (unit 7's
Q route 2.5 um longer) gives 1.35-1.43 ps and fails it. The kit's two rules measured on the drawn
array by `make rules` (`ridge/ihp_rules.py`): LU.b worst distance from N+ outside a well to a
substrate tie 2.95 um (at most 20 um); no line on Metal1-5 or TopMetal2 is wide enough for the
wide-line space rule to apply. Layout: `docs/ridge_array16.png`.

![ridge_array16](docs/ridge_array16.png)

## Run time and CPU plan

@@CPU@@

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the EDA image:
ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make          # the main job: the whole macro on transistors at typical, its figures printed
    make check    # what CI runs: installs the Python packages (pytest), then the tests, the whole
                  # sign-off `signoff run signoff/ridge.toml`, then the open items of signoff/pending

The project needs the installed sign-off command `signoff` (`signoff help`). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, `signoff/pending`, which `make check` prints.

## Files

`circuit/` one hand-written SPICE subcircuit a block · `benches/` ngspice decks, one a figure group ·
`benches/tables/` gm/ID and delay tables with their generator · `ridge/` Python product code (bench
measurements) · `tests/` pytest · `signoff/` the configuration, the copy of the locked limits, the
open items · `docs/` design notes, review table.
