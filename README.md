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

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the EDA image:
ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make          # the main job: the whole macro on transistors at typical, its figures printed
    make check    # what CI runs (.ci/run installs the Python packages first): the tests, the whole
                  # sign-off `signoff run signoff/ridge.toml`, then the open items of signoff/pending

The project needs the installed sign-off command `signoff` (`signoff help`). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, `signoff/pending`, which `make check` prints.

## Files

`circuit/` one hand-written SPICE subcircuit a block · `benches/` ngspice decks, one a figure group ·
`benches/tables/` gm/ID and delay tables with their generator · `ridge/` Python product code (bench
measurements) · `tests/` pytest · `signoff/` the configuration, the copy of the locked limits, the
open items · `docs/` design notes, review table.
