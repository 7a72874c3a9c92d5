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

Locked rows of the specification (Ridge specification, Figures) and the project's own rows, as the
benches printed them. Every figure is **schematic**: nothing is drawn yet, so no row is extracted.
"Sign-off run" is a whole `signoff run signoff/ridge.toml` (8 cores, 2026-12-24) of these benches;
"sim" is `signoff sim signoff/ridge.toml BENCH` at the row's corners and samples, run on the benches
as committed here except one change made after it: the macro run now ends at 16.15 us instead of
16.32 us, before a 41st clock edge that the figures do not use. CI runs the whole sign-off again on
every landing and prints its own figures.

| row | limit | figure (worst) | where | run | status |
|---|---|---|---|---|---|
| function_typical | bit_errors = 0 | 0 bit errors in 39 checked cycles on both samples; 16 and 19 parity changes; droop 20 mV | tt, 2 samples | sim macro | met by both records (ridge.macro_check); signoff voided sample 1 in that run because ngspice stopped at an unneeded 41st edge after the 40 clocks, which the run no longer reaches, so CI's run of this commit is the first to judge the row whole |
| function_corners | bit_errors = 0 | tt: as above; ff sample 1: 0 in 39 cycles; ff sample 2 and ss sample 2: runs stopped by ngspice ("timestep too small") at 2.40 and 9.60 us, no figure; ss sample 1: 0 in 39 cycles (ngspice then stopped at the unneeded 41st edge) | tt, ss, ff, 2 samples each | sim macro | not met (pending) |
| tau | ≤ 150 ps | 105.0 ps at -20 C; 68.7 ps at 85 C | ss, code 0 | sign-off run (-20 C), sim tau (85 C) | met |
| psrr | ≥ 26 dB | 49.96 dB (tt 50.90, ss 49.96, ff 53.20) | tt, ss, ff; codes 0/7, both load ends, 100 kHz | sign-off run | met |
| phase_margin | ≥ 45 deg | 79.1 deg (tt 83.4, ss 85.1, ff 79.1) | tt, ss, ff; codes 0/7, both load ends | sign-off run | met |
| startup_peak | ≤ 1.32 V | 1.230 V (tt 1.223, ss 1.221, ff 1.230) | tt, ss, ff; every start-up order and trim step | sign-off run | met |
| startup_settle | ≤ 100 us | 78.6 us (tt 51.8, ss 78.6, ff 31.2) | tt, ss, ff | sign-off run | met |
| power | ≤ 200 uW | 90.5 uW (samples 85.7 and 90.5; VDDA 25.9-27.3 uA, VDD 0.31-0.41 uA) | tt, code 7, 2 samples | sim power | met |
| entropy | ≥ 0.95 | not built | | | pending |
| entropy_stretch | ≥ 0.99 (stretch) | not built | | | printed only |
| model_agreement | ≤ 15 % | not built | | | pending |
| counter_bench, counter_reset | 0 | not built | | | pending |
| counter_setup, counter_hold, counter_route | ≥ 0 ns, ≥ 0 ns, 0 | not built | | | pending |
| parity_changes (project) | toggles ≥ 1 | 16-21 changes in the runs that reached 40 clocks (tt both, ss 1, ff 1); no figure from the two stopped runs | tt, ss, ff, 2 samples | sim macro | not met (pending) |
| observe_path (project) | obs_errors = 0 | 0 in every run that reached 40 clocks (tt both, ss 1, ff 1; all 8 banks and 16 in-bank positions reached); no figure from the two stopped runs | tt, ss, ff, 2 samples | sim macro | not met (pending) |

Everything open is listed in `signoff/pending`; a sign-off run of this commit ends SIGNOFF OPEN,
not PASS, until those rows are met and those parts are built.

Run time (F15): a clock of the whole macro took 93.6 s at tt (sample 2, eight runs sharing the 8 cores), so one 40-clock run takes about an hour, against the plan's 25-minute budget (design notes: run time of the whole macro); at ss a clock took 103 s (sample 1: 40 clocks in 69 minutes; sample 2 about 118 s a clock before it stopped), so an ss run takes 70-80 minutes; the bench allows 90. The review's F15 estimate was 75 s a clock. A whole `signoff run` is therefore about 80-90 minutes on 8 cores, against the 30-minute aim; it was measured here in two parts (the regulator and latch rows in a whole run of 31 minutes whose macro runs stopped early, and the macro and power rows in a second run of about 80 minutes), not yet as one run.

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
