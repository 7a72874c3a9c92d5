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
that bench. The regulator, trees and shifters are schematic everywhere. Unless the row says
otherwise (rows naming 1ad5780 come from the `.ci/run` of that commit, which ended SIGNOFF FAIL
on the power bench's stopped sample, since mended), each figure is from the `.ci/run` of commit ad24ea4 on a clean clone (8 cores,
2026-12-25; its `signoff run signoff/ridge.toml` ended SIGNOFF FAIL only because function_typical
was not yet listed as open: the benches and rows are those of this tree, less the three guard rows
since moved to `make guards`, whose figures below come from that same run). CI runs the whole
sign-off again on every landing and prints its own figures.

| row | limit | figure (worst first) | label, run | status |
|---|---|---|---|---|
| function_typical | bit_errors = 0 | 0 on both samples (39 checked cycles each) | extracted; tt, 2 samples, `.ci/run` of 1ad5780 | met |
| function_corners | bit_errors = 0 | 0 in all six runs | extracted; tt, ss, ff × 2 samples, `.ci/run` of 1ad5780 | met |
| tau | ≤ 150 ps | 164.6 ps at -20 C (small-signal slope over 1-10 ps after six clocks of all eight banks from the DC point, island 0.9565 V at the test edge); 107.2 ps at 85 C | extracted; ss, code 0; -20 C: signoff sim and the `.ci/run` of 1ad5780 (both 164.6 ps); 85 C: signoff sim only (in that CI run it stopped at the bench's then 50 minutes) | not met at -20 C (pending; no lever tried on the extracted array yet) |
| psrr | ≥ 26 dB | 37.14 dB (tt 37.96, ss 37.31, ff 37.14) | extracted; codes 0/7, both load ends, 100 kHz | met |
| phase_margin | ≥ 45 deg | 69.2 deg (tt 71.8, ss 69.2, ff 75.1) | extracted; codes 0/7, both load ends | met |
| startup_peak | ≤ 1.32 V | 1.2546 V (tt 1.2546, ss 1.2491, ff 1.2518) | schematic; every start-up order and trim step | met |
| startup_settle | ≤ 100 us | 78.4 us (tt 54.8, ss 78.4, ff 34.0) | schematic | met |
| power | ≤ 200 uW | 113.6 uW (samples 113.4 and 113.6; island mean over the run 1.210 and 1.219 V at code 7) | extracted; tt, code 7, 2 samples | met |
| entropy | ≥ 0.95 | not built | | pending |
| entropy_stretch | ≥ 0.99 (stretch) | not built | | printed only |
| model_agreement | ≤ 15 % | not built | | pending |
| counter_bench, counter_reset | 0 | not built | | pending |
| counter_setup, counter_hold, counter_route | ≥ 0 ns, ≥ 0 ns, 0 | not built | | pending |
| island_error (project, R1) | ≤ 18 mV | 15.63 mV (tt 12.73, ss 10.24, ff 15.63) | schematic; codes 0/7, loads 0/40 uA | met |
| island_sigma_code0, island_sigma_code7 (project, R2) | σ ≤ 10 mV | 5.08 mV at code 0, 6.56 mV at code 7 | schematic; tt, 30 samples | met |
| parity_changes (project) | ≥ 1 | 11 at ss (tt 20 / 25, ss 29 / 11, ff 17 / 21) | extracted; `.ci/run` of 1ad5780 | met |
| observe_path (project) | obs_errors = 0 | 0 in all six runs | extracted; `.ci/run` of 1ad5780 | met |
| island_droop (project, F13) | ≤ 30 mV | 25.5 mV at ff (tt 22.1, ss 19.7) | extracted; `.ci/run` of 1ad5780 | met |
| parity_errors, parity_inputs (project, R6; `make parity`) | 0; 24 of 24 | 0 and 24 at tt, ss and ff | extracted; signoff sim, tree of 1ad5780, recorded | met |
| latch_tau_floor (project, F12) | ≤ 150 ps | 135.8 ps at -20 C, 80.2 ps at 85 C (one latch with its loads on a 0.92 V island) | schematic; ss | met |
| select_balance (project, F1; `make guards`) | ≤ 0.1 σn | 0.0021 (tt 0.0011, ss 0.0021, ff 0.0016) | extracted | met |
| neighbour_balance (project, F4; `make guards`) | ≤ 0.1 σn | 0.0795 at ss (tt 0.0021, ff 0.0016) | extracted | met |
| hold_margin (project, F7; `make guards`) | ≥ 500 ps | 2301.3 ps | extracted; ff, 85 C, VDD 1.08 V | met |
| shifter_flips (project, F8) | 24 of 24 | 24 at every corner | schematic; every rail pairing | met |
| noise_ktc (project, F11) | 0.667-1.5 | 0.971 at ss (tt 1.018, ff 1.044) | schematic | met |
| ota_headroom (project, F10) | ≥ 150 mV | 186.0 mV at ff (tt 211.8, ss 224.6) | schematic; codes 0/7 at 40 uA | met |
| ota_pole_ratio (project, F5, F14) | ≥ 5 | 6.20 at ss (tt 7.68, ff 10.27) | extracted | met |
| loop_replica (project) | ≤ 1 mV | below 1.1e-9 mV at every corner | extracted | met |
| array_skew (`signoff/array.toml`) | ≤ 0.5 ps | 0.175 ps at ss (0.160-0.175 over tt, ss, ff) | extracted, the array alone | met |

Everything open is listed in `signoff/pending`; a sign-off run of this tree ends SIGNOFF OPEN, not
PASS, until those rows are met and those parts are built.

The drawn array (`signoff run signoff/array.toml`, kind analog, in the `.ci/run` of commit
ad24ea4, which ended SIGNOFF PASS): DRC clean in the kit's KLayout deck; LVS matched (288 devices,
98 ports); 153.6 fF of extracted wiring in all (about 9.6 fF a unit); its own row array_skew
(largest systematic balance skew of the 16 extracted units, no mismatch) is 0.160-0.175 ps over
tt / ss / ff (0.175 at ss) against at most 0.5 ps; the planted layout fault (unit 7's Q route
2.5 um longer) gives 1.348-1.426 ps and fails it. The kit's two rules measured on the drawn array by
`make rules` (`ridge/ihp_rules.py`, run on this tree): LU.b, the worst distance from N+ outside a
well to a substrate tie, is 2.95 um (at most 20 um); beside every line wider than a wide-line rule's
width on Metal1-5 and TopMetal2, no neighbour was found within that rule's probe. Layout:

![ridge_array16](docs/ridge_array16.png)

## Run time and CPU plan

Each ngspice run has one thread, so a run's CPU-minutes are its wall minutes; they are read from the
time stamps of each run's folder in the `.ci/run` of commit 1ad5780 on a clean clone (8 cores, eight
runs at once for most of the run, plus up to three recorded runs of other work on the same machine).

| bench | runs in CI | CPU-minutes a run | CPU-minutes in CI |
|---|---|---|---|
| macro | 6 (tt, ss, ff × 2 samples) | 77-84 (tt 80, ss 84, ff 77); 56-63 with four at once | 482 |
| tau | 2 (ss at -20 and 85 C) | 43 at -20 C; 85 C stopped at the then 50-minute limit (38 with four at once; the limit is now 70) | 93 |
| power | 2 (tt × 2 samples) | 15 (sample 1); sample 2 stopped in the solver with the macro's new pacing, now mended: 26-27 a run with the first pacing again (signoff sim, tree of a176231, two at once) | about 54 |
| loop | 3 | 8-10 | 27 |
| psrr | 3 | 4-7 | 18 |
| startup | 3 | 4-5 | 14 |
| latch_m | 2 (ss at -20 and 85 C) | 1 | 2 |
| island | 3 + 30 samples (tt) + 3 for the planted fault | under 0.1 | under 1 |
| shift, noise, regload | 3 each | under 0.5 | under 1 |
| array (`signoff run signoff/array.toml`: DRC, LVS, extraction, array_skew at 3 corners, the fault at 3) | | | about 6 (5 min wall) |
| **whole `.ci/run` of 1ad5780** | | | **about 660 CPU-minutes; 98.2 min wall on 8 cores** |

Recorded outside CI, because the table does not hold them: `make guards` (balance at tt, ss and
ff: 12.2-13.9 CPU-minutes a run; hold at ff, VDD 1.08 V: 19.1), `make parity` (the forced-pattern
parity bench: 28-31 minutes a corner), `make mismatch` (48 runs, 116 CPU-minutes, plus the balance
bench for the noise at -20 C, 27), `make crossings` (33 CPU-minutes, and 27 for the startup bench
again after its mend). Results: `docs/crossings.md` and the design notes.

The wall time is over the plan's 90 minutes (the limit is 120): the six macro runs hold six cores
for 77-84 minutes with eight runs at once (56-63 with four), and the macro's and the tau bench's
limits are now 105 and 70 minutes, so a run of this tree is expected at about 100-110 minutes wall;
it has not been run whole here after those two changes and the power bench's mend. The macro's
pacing was respaced for run time (26% fewer Newton iterations; design notes: a 40-clock run does
not finish in 90 minutes); the device evaluation of its 5,995 PSP transistors, 44 ms an iteration,
sets what is left.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the EDA image:
ngspice, KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make          # the main job: draws the array, then the whole macro on transistors at typical
    make check    # what CI runs: installs the Python packages (pytest, klayout), draws the array,
                  # runs the tests, `signoff run signoff/array.toml` (the drawn array: DRC, LVS,
                  # extraction, its row and planted fault), `signoff run signoff/ridge.toml` (the
                  # whole sign-off), then prints the open items of signoff/pending

The project needs the installed sign-off command `signoff` (`signoff help`). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, `signoff/pending`, which `make check` prints.

Other targets: `make layout` (the GDS of ridge_array16 into `build/layout/`, never committed),
`make rules` (the kit's LU.b and wide-line space rules measured on it), `make benches` (the
generated includes under `benches/inc/`), and the recorded runs outside CI: `make guards`,
`make parity`, `make mismatch`, `make crossings` (configurations in `benches/recorded/`).

## Files

`circuit/` one hand-written SPICE subcircuit a block · `layout/` the array's drawing script and its
PNG writer · `benches/` ngspice decks, one a figure group; `benches/inc/` their generated includes,
`benches/gen/` the generators; `benches/recorded/` the configurations of the recorded runs ·
`benches/tables/` gm/ID and delay tables with their generator · `ridge/` Python product code (bench
measurements, the rules check, the mismatch statistics) · `tests/` pytest, `tests/cases/` its inputs,
`tests/faults/` the planted faults · `signoff/` the configurations, the copy of the locked limits, the
open items · `docs/` design notes, review table, the layout's PNG.
