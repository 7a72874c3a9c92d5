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
guard the findings of the design review (`docs/review.md`). Every figure is **schematic**: nothing
is drawn yet, so no row is extracted. Every figure is from one run: the `.ci/run` of commit c478ef1
on a clean clone (8 cores, 2026-12-24), which passed; its `signoff run signoff/ridge.toml` ended
SIGNOFF OPEN.
CI runs the whole sign-off again on every landing and prints its own figures.

| row | limit | figure (worst first) | where | status |
|---|---|---|---|---|
| function_typical | bit_errors = 0 | 0 bit errors in 39 checked cycles on both samples; 16 and 19 parity changes | tt, 2 samples | met |
| function_corners | bit_errors = 0 | 0 in each of the four runs that reached 40 clocks (tt both samples, ss sample 1, ff sample 1); ss sample 2 and ff sample 2 stopped in ngspice ("timestep too small" at 9.60 and 2.40 us), no figure | tt, ss, ff, 2 samples | not met (pending) |
| tau | ≤ 150 ps | 105.0 ps at -20 C; 68.7 ps at 85 C: the fit over skews of 1-100 ps on the island's idle DC point (0.964 and 0.968 V). The same runs' small-signal slope (1-10 ps) is 138.1 and 85.1 ps; the review of the first cut asks for that slope on the clocked island, so the row's method is to change | ss, code 0 | met as measured |
| psrr | ≥ 26 dB | 49.96 dB (tt 50.90, ss 49.96, ff 53.20) | tt, ss, ff; codes 0/7, both load ends, 100 kHz | met |
| phase_margin | ≥ 45 deg | 79.1 deg (tt 83.4, ss 85.1, ff 79.1) | tt, ss, ff; codes 0/7, both load ends | met |
| startup_peak | ≤ 1.32 V | 1.230 V (tt 1.223, ss 1.221, ff 1.230) | tt, ss, ff; every start-up order and trim step | met |
| startup_settle | ≤ 100 us | 78.6 us (tt 51.8, ss 78.6, ff 31.2) | tt, ss, ff | met |
| power | ≤ 200 uW | 90.5 uW (samples 85.7 and 90.5) | tt, code 7, 2 samples | met |
| entropy | ≥ 0.95 | not built | | pending |
| entropy_stretch | ≥ 0.99 (stretch) | not built | | printed only |
| model_agreement | ≤ 15 % | not built | | pending |
| counter_bench, counter_reset | 0 | not built | | pending |
| counter_setup, counter_hold, counter_route | ≥ 0 ns, ≥ 0 ns, 0 | not built | | pending |
| parity_changes (project) | ≥ 1 | 16-21 parity changes in the four runs that reached 40 clocks; none from the two stopped runs | tt, ss, ff, 2 samples | not met (pending) |
| observe_path (project) | obs_errors = 0 | 0 in the four runs that reached 40 clocks (every bank and in-bank position addressed); none from the two stopped runs | tt, ss, ff, 2 samples | not met (pending) |
| island_droop (project, F13) | ≤ 30 mV | 16.9-25.3 mV in the four runs that reached 40 clocks (ff sample 1 25.3); none from the two stopped runs | tt, ss, ff, 2 samples | not met (pending) |
| latch_tau_floor (project, F12) | ≤ 150 ps | 135.8 ps at -20 C, 80.2 ps at 85 C (one latch with its loads on a 0.92 V island) | ss | met |
| select_balance (project, F1) | ≤ 0.1 σn | 0.0019 (tt 0.0009, ff 0.0007) | tt, ss, ff | met |
| neighbour_balance (project, F4) | ≤ 0.1 σn | 0.122 at ss (tt 0.018, ff 0.011) | tt, ss, ff | not met (pending) |
| hold_margin (project, F7) | ≥ 500 ps | 2369.6 ps (setup 196.2 ns) | ff, 85 C, VDD 1.08 V | met |
| shifter_flips (project, F8) | 24 of 24 | 24 at every corner | tt, ss, ff; every rail pairing | met |
| noise_ktc (project, F11) | 0.667-1.5 | 0.971 at ss (tt 1.018, ff 1.044) | tt, ss, ff | met |
| ota_headroom (project, F10) | ≥ 150 mV | 590 mV at ss (tt 739, ff 871) | tt, ss, ff; codes 0/7 at 40 uA | met |
| ota_pole_ratio (project, F5, F14) | ≥ 5 | 4.76 at ff (code 0, heavy end; tt 8.53, ss 14.5) | tt, ss, ff | not met (pending) |
| loop_replica (project) | ≤ 1 mV | below 2e-9 mV at every corner | tt, ss, ff | met |

Everything open is listed in `signoff/pending`; a sign-off run of this commit ends SIGNOFF OPEN,
not PASS, until those rows are met and those parts are built.

## Run time and CPU plan

Each ngspice run has one thread, so a run's CPU-minutes are its wall minutes; they are read from the
time stamps of each run's folder in the `.ci/run` of commit c478ef1 (eight runs sharing 8 cores).

| bench | runs in CI | CPU-minutes a run | CPU-minutes in CI |
|---|---|---|---|
| macro | 6 (tt, ss, ff × 2 samples) | 66-76 for 40 clocks (99-113 s a clock); the two runs that stop, 11 and 51 | 343 |
| tau | 2 (ss at -20 and 85 C) | 24 and 61 | 85 |
| balance | 3 | 12-15 | 39 |
| power | 2 (tt × 2 samples) | 17 | 34 |
| loop | 3 | 6-13 | 28 |
| hold | 1 (ff, VDD 1.08 V) | 17 | 17 |
| psrr | 3 | 4-6 | 14 |
| startup | 3 | 4 | 11 |
| latch_m | 2 (ss at -20 and 85 C) | 1.4 | 3 |
| shift, noise, regload | 3 each | under 0.2 | 0.4 |
| **whole `.ci/run`** | | | **574 CPU-minutes; 79 min wall on 8 cores** |

Seconds a clock of the whole macro in that run: tt 101.2 and 105.6 (two samples), ss 113.3
(sample 1), ff 98.8 (sample 1). The same decks ran about 25% faster in the `.ci/run` of commit
c8d8255 on this machine earlier the same day (tt 79.2 and 82.3, ss 90.5, ff 78.0 s a clock; 61 min
wall). That run failed: three guard rows lacked the reason why their benches use no core rail, so
their benches did not run. The machine's speed moves these figures by that much.
A 40-clock run takes 52-76 minutes against the plan's 25-minute budget for a heavy run (design notes:
run time of the whole macro); the macro bench allows 90. The longest macro run (ss) sets the wall
time of the whole CI: 79 minutes, inside the 90-minute budget (the limit is 120) but with little
room, and more than twice the 30-minute aim. Once the two runs that stop run whole, the macro bench
takes about 430 CPU-minutes at the slower speed, and the wall time is still set by the ss run.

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
