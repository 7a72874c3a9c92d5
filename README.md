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
that bench. The regulator, trees and shifters are schematic everywhere. Rows labelled with a
`.ci/run` come from the whole sign-off on a clean clone of that commit (latch at mx = 8, mc = 4;
14 cap_cmim plates and bank decoupling m = 160; the divider's string at 400 kOhm); rows labelled
"signoff sim" were run by `signoff sim CONFIG BENCH` on the tree named, one bench at a time. After
the `.ci/run` of d6c8ea9 the clocked stand-ins of `startup` and `xcheck` were raised to the charge
per cycle that run measured (12.1-21.1 pC, was 11.7-20.2); the `.ci/run` of 20170c2, on a clean
clone, ran that tree whole and read every figure below again (the same figures to the digits shown
for every row both runs hold). The `.ci/run` of de8b2c3 (the model, the counter, their commands and
faults added; every circuit as before) read the same figures again for every row it shares with that
run, and the model's and the counter's rows below. CI runs the whole sign-off again on every landing
and prints its own figures.

| row | limit | figure (worst first) | label, run | status |
|---|---|---|---|---|
| function_typical | bit_errors = 0 | 0 on both samples (code 0 and code 7; 39 checked cycles each) | extracted; tt, 2 samples; `.ci/run` of 20170c2 | met |
| function_corners | bit_errors = 0 | 0 in all six runs (sample 1 at code 0, sample 2 at code 7) | extracted; `.ci/run` of 20170c2 | met |
| tau | ≤ 150 ps | 138.76 ps at -20 C (plateau: local slopes 138.32-139.45 ps at 0.01-0.3 ps above the unit's balance skew, spread 0.82%; island 0.9382 V at the test edge, 12.1 mV of droop); 88.45 ps at 85 C (spread 0.24%) | extracted; ss, code 0, one bank on a bench island; `.ci/run` of 20170c2 | met, 7.5% margin (the 10% aimed at is not reached: design notes: tau read on its plateau, and the attempts on the extracted array) |
| psrr | ≥ 26 dB | 37.34 dB (tt 39.07, ss 39.67, ff 37.34) | extracted; codes 0/7, both load ends, 100 kHz; `.ci/run` of 20170c2 | met |
| phase_margin | ≥ 45 deg | 80.65 deg (tt 80.65, ss 80.84, ff 82.28) | extracted; codes 0/7, both load ends; `.ci/run` of 20170c2 | met |
| startup_peak | ≤ 1.32 V | 1.2396 V (tt 1.2391, ss 1.2396, ff 1.2346) | schematic; every start-up order and trim step; `.ci/run` of 20170c2 (clocked stand-in at 21.1 pC; the same figures in the `.ci/run` of d6c8ea9 at the older charge) | met |
| startup_settle | ≤ 100 us | 78.2 us (tt 51.4, ss 78.2, ff 30.6; the late reference at ss; the clock-stopped 7 → 0 step 46 us at ss) | schematic; `.ci/run` of 20170c2 (clocked stand-in at 21.1 pC; the same figures in the `.ci/run` of d6c8ea9 at the older charge) | met |
| power | ≤ 200 uW | 138.7 uW (samples 138.1 and 138.7) | extracted; tt, code 7, 2 samples, 20 us pre-roll; `.ci/run` of 20170c2 | met |
| entropy | ≥ 0.95 | hmin_95 0.99246 at ff (tt 0.99296 / 0.99316, ss 0.99283 / 0.99298, ff 0.99293 / 0.99246; samples 1 / 2) | model (100 dies trimmed once at 25 C, lowest of -20 / 25 / 85 C; skews, noise and tau from the extracted units); `.ci/run` of de8b2c3 | met |
| entropy_stretch | ≥ 0.99 (stretch) | 0.99246 (the same runs) | model; `.ci/run` of de8b2c3 | met (printed only) |
| model_agreement | ≤ 15 % | 6.03 % at ss (tt 3.11, ff 5.01) | model against extracted (one latch in its array, codes 0 and 7, 1-100 ps); `.ci/run` of de8b2c3 | met |
| counter_bench, counter_reset | 0 | 0 failures over 15 model-stream cases; 0 unknown output bits in 41 reset trials | Icarus, no corner; `.ci/run` of de8b2c3 | met |
| counter_setup, counter_hold, counter_route | ≥ 0 ns, ≥ 0 ns, 0 | 197.49 ns (slow), 0.190 ns (fast), 0 | stock ORFS flow on ihp-sg13g2, slow and fast Liberty with a 5% derate; `.ci/run` of de8b2c3 | met |
| island_error (project, R1) | ≤ 18 mV | 15.73 mV (tt 14.42, ss 12.72, ff 15.73) | schematic; codes 0/7, loads 0/40 uA; `.ci/run` of 20170c2 | met |
| island_sigma_code0, island_sigma_code7 (project, R2) | σ ≤ 10 mV | 4.27 mV at code 0, 5.12 mV at code 7 | schematic; tt, 30 samples; `.ci/run` of 20170c2 | met |
| parity_changes (project) | ≥ 1 | 16 at tt, code 0 (tt 16 / 24, ss 18 / 24, ff 18 / 17; code 0 / code 7) | extracted; `.ci/run` of 20170c2 | met |
| observe_path (project) | obs_errors = 0 | 0 in all six runs, both codes | extracted; `.ci/run` of 20170c2 | met |
| island_droop (project, F13) | ≤ 30 mV | 26.96 mV at ff, code 7 (ff 19.99 at code 0; tt 16.31 / 22.36, ss 14.09 / 19.31 at codes 0 / 7); island at the first edge after the 20 us pre-roll 0.955-0.962 V at code 0, 1.216-1.222 V at code 7; charge per cycle 12.1-21.1 pC | extracted; `.ci/run` of 20170c2 | met (33.1 mV at ff, code 7 before the island's decoupling was doubled: design notes, droop over its budget at code 7) |
| parity_errors, parity_inputs (project, R6; `make parity`) | 0; 24 of 24 | 0 and 24 at tt, ss and ff | extracted; `make parity` on the tree of 27adf98 (latch mx = 8, mc = 4), 14-15 minutes a corner, three at once | met |
| latch_tau_floor (project, F12) | ≤ 150 ps | 165.39 ps at -20 C, 96.68 ps at 85 C (one latch with its loads on a fixed 0.92 V island, read on its plateau, spreads 0.61% and 1.04%) | schematic; ss; `.ci/run` of 20170c2 | not met at -20 C (pending; was shown met at 135.8 ps by a 1-100 ps fit, review R9) |
| select_balance (project, F1; `make guards`) | ≤ 0.1 σn | 0.0045 at ss (tt 0.0029, ff 0.0023) | extracted; signoff sim balance on the tree of d710ee8 (σn's reset part integrated, bank decoupling m = 160) | met |
| neighbour_balance (project, F4; `make guards`) | ≤ 0.1 σn | 0.0359 at ss (tt 0, ff 0.0092); σn 0.218 / 0.333 / 0.424 ps at ss / tt / ff (evaluate 0.156 / 0.286 / 0.384, reset 0.152 / 0.171 / 0.180 ps) | extracted; signoff sim balance on the tree of d710ee8 | met (at ss with the latch at mx = 4 it read 0.179) |
| bank_balance (project, F1, F4; `make guards`) | ≤ 0.5 ps | 0.1267 ps at ss (tt 0.1169, ff 0.1169; spread of the 16 units at most 1.2 fs) | extracted; the array in its bank's own trees, no mismatch; signoff sim benches/recorded/guards.toml bank_balance on the tree of de8b2c3 | met |
| hold_margin (project, F7; `make guards`) | ≥ 500 ps | 2510 ps at code 7 (3370 ps at code 0; island at the first edge after the 20 us pre-roll 0.9569 and 1.2084 V) | extracted; ff, 85 C, VDD 1.08 V; signoff sim hold on the tree of d710ee8 | met |
| shifter_flips (project, F8) | 24 of 24 | 24 at every corner | schematic; every rail pairing; `.ci/run` of 20170c2 | met |
| noise_ktc (project, F11, R11) | 0.667-1.5 | 1.050 at ff (tt 1.011, ss 1.001): the differential mode's noise over sqrt(γ kT/Cd) | schematic; `.ci/run` of 20170c2 | met |
| ota_headroom (project, F10) | ≥ 150 mV | 185.2 mV at ff (tt 211.4, ss 224.4) | schematic; codes 0/7 at 40 uA; `.ci/run` of 20170c2 | met |
| ota_pole_ratio (project, F5, F14) | ≥ 5 | 9.34 at ss (tt 12.41, ff 17.33) | extracted; `.ci/run` of 20170c2 | met |
| loop_replica (project) | ≤ 1 mV | below 1.2e-9 mV at every corner | extracted; `.ci/run` of 20170c2 | met |
| clock_start_margin, load_step_margin (project, F3; `xcheck`) | ≥ 45 deg | 76.3 deg at every corner and code: no ringing resolved, so the bound of critical damping is printed; the .ac margin at the same load 82-87 deg | schematic; `.ci/run` of 20170c2 (the stand-in at the charge measured in the `.ci/run` of d6c8ea9, which read the figures in brackets at the older charge) | met (a bound) |
| psrr_clocked_agree, psrr_clocked (project, F3; `xcheck`) | ≤ 3 dB; ≥ 26 dB | 0.025 dB (tt 0.025, ss 0.024, ff 0.022; [0.040]); 37.60 dB while clocked (tt 39.28, ss 39.79; [37.64]) | schematic; `.ci/run` of 20170c2 (the stand-in at the charge measured in the `.ci/run` of d6c8ea9, which read the figures in brackets at the older charge); 100 mV sine at 100 kHz, difference of two runs | met |
| island_error_clocked (project; `xcheck`) | ≤ 18 mV | 16.99 mV at ff (tt 6.22, ss 2.82; [16.07]): the island at the core's own average current, 52 uA at ff, code 7 | schematic; `.ci/run` of 20170c2 (the stand-in at the charge measured in the `.ci/run` of d6c8ea9, which read the figures in brackets at the older charge) | met |
| tap_flat (project, F5; `xcheck`) | ≤ 11.3 deg | 7.82 deg at ss (tt 6.87, ff 3.71; [7.84]): the divider tap leads (without its cap it would lag up to 9.7 deg) | schematic; `.ci/run` of 20170c2 (the stand-in at the charge measured in the `.ci/run` of d6c8ea9, which read the figures in brackets at the older charge) | met |
| array_skew (`signoff/array.toml`) | ≤ 0.5 ps | 0.127 ps (0.117-0.127 over tt, ss, ff; latch mx = 8, mc = 4) | extracted, the array alone; signoff run signoff/array.toml (signoff sim) and in the `.ci/run` of db2c93a (SIGNOFF PASS) | met |

The datasheet, `docs/datasheet.md`, holds the locked rows with their labels and runs, the pins and
operating conditions, the trim procedure and the plots (island against code, rejection, loop gain,
tau against code and temperature, the model dies' entropy after trim, the drawn array).

Everything open is listed in `signoff/pending`; a sign-off run of this tree ends SIGNOFF OPEN, not
PASS, until those rows are met and those parts are built.

The array is drawn by `layout/ridge_array16.py` with gdstk (its device sizes are parameters,
`--set NAME=UM`); KLayout runs its DRC and LVS through signoff and the kit, and draws the PNG. The
gdstk drawing was checked against the earlier klayout.db one by an XOR of the two GDS files, layer by
layer, at the default sizes: no difference, labels equal (scratch run); `signoff run
signoff/array.toml` on it: DRC, LVS and extraction passed; `tests/test_layout_gdstk.py` reads the
drawing back (cells, layers, ports, pitch, mirror symmetry, equal cross routes).

The drawn array (`signoff run signoff/array.toml`, kind analog, in the `.ci/run` of db2c93a, which
ended SIGNOFF PASS): DRC clean in the kit's KLayout deck; LVS matched (288 devices, 98 ports);
173.9 fF of extracted wiring in all (about 10.9 fF a unit; signoff run of the same drawing); its own
row array_skew (largest systematic balance skew of the 16 extracted units, no mismatch) is
0.117-0.127 ps over tt / ss / ff against at most 0.5 ps; the planted layout fault (unit 7's Q route
2.5 um longer) gives 0.896-0.918 ps and fails it; the second, on a device and on the QB side (unit
11's QB-side tap T1 drawn at twice its widths: the circuit slip that moves the model's sigma_s and
mean skew, design notes), gives 1.238-1.543 ps (signoff sim of a patched copy) and fails it too. Both were caught in the
`.ci/run` of de8b2c3 (the array's faults check: 2 of 2), as were the main configuration's two (the
regulator's swapped trim bit, the counter's 4,095-clock window: 2 of 2). The array is 190.98 x 10.80 um at the latch's
mx = 8, mc = 4 (unit pitch 10.61 um). The kit's two rules measured on the drawn array by
`make rules` (`ridge/ihp_rules.py`, run on this tree): LU.b, the worst distance from N+ outside a
well to a substrate tie, is 2.95 um (at most 20 um); beside every line wider than a wide-line rule's
width on Metal1-5 and TopMetal2, no neighbour was found within that rule's probe. Layout:

![ridge_array16](docs/ridge_array16.png)

## Run time and CPU plan

Each ngspice run has one thread, so a run's CPU-minutes are its wall minutes. The figures below are
read from the time stamps of each run's folder in the `.ci/run` of de8b2c3 on a clean clone (8 cores,
eight runs at once for most of it): 66.6 minutes wall; the runs add up to about 520 CPU-minutes.

| bench | runs in CI | CPU-minutes a run | CPU-minutes in CI |
|---|---|---|---|
| macro | 6 (tt, ss, ff × 2 samples; sample 2 at code 7) | 48.2-52.0 (tt 49.1-49.3, ss 50.2-52.0, ff 48.2-48.6) | 298 (six cores) |
| entropy (command: 32 extracted units, 8 codes, 3 temperatures, 18 transients and one .noise deck a temperature; 100 model dies) | 6 (tt, ss, ff × 2 samples) | 11.1-14.7 | 72 |
| power | 2 (tt × 2 samples) | 20.4-20.6 (with the 20 us pre-roll) | 41 |
| loop | 3 | 5.7-7.8 | 19 |
| tau | 2 (ss at -20 and 85 C) | 8.8-9.1 (one bank) | 18 |
| xcheck | 3 | 4.8-6.7 | 17 |
| latch_m | 2 (ss at -20 and 85 C) | 6.1-6.2 (five widths at reltol 1e-6) | 12 |
| agreement (command: 32 extracted units, codes 0 and 7, 11 compared skews) | 3 | 3.6-4.1 | 12 |
| psrr | 3 | 2.5-3.2 | 9 |
| startup | 3 | 2.6-2.8 | 8 |
| island (a third regulator sweeps the 8 codes for the datasheet) | 3 + 30 samples (tt) + 3 for the planted fault | 0.1-0.2 | about 5 |
| shift, noise, regload | 3 each | under 0.2 | about 1 |
| counter (Icarus bench, reset test; and once for the logic fault), counter_flow (stock ORFS flow, two STA runs) | 2 + 1 | under 0.1; 1.0 | about 1 |
| array (`signoff run signoff/array.toml`, beside the main run: DRC, LVS, extraction, array_skew at 3 corners, its two planted faults at 3 each) | | | about 8 |
| **all but the macro** | | | **about 223 (plan: about 200)** |

The plan's about 200 CPU-minutes besides the macro is missed by about 12% (signoff/pending,
cpu_plan); the wall time is not: the six macro runs hold six cores and the rest runs on the other two
beside them, longest first as signoff schedules them; when the macro runs end (48-52 minutes) the
six entropy runs and what is left share the eight cores, so the whole `.ci/run` of de8b2c3 took 66.6
minutes wall, within the plan's 90 (the limit is 120). Where the 23 minutes could come from: the
entropy command's .noise deck at codes 0 and 7 only (about 9 CPU-minutes over the six runs, with
the noise between interpolated as the skew per current already is), the agreement command's 22
compared transients on one array of 16 units (about 4).

Before the model and the counter: the `.ci/run` of 20170c2 took 52.7 minutes wall (about 129
CPU-minutes besides the macro); the `.ci/run` of d710ee8 failed: three macro runs stopped 5-6 ns
after their start (design notes: the start from initial conditions stopped three runs).

Recorded outside CI, because the table does not hold them: `make guards` (balance at tt, ss and
ff: 8.9-15 CPU-minutes a run; hold at ff, VDD 1.08 V: 11), `make parity` (the forced-pattern
parity bench: 14-15 minutes a corner), `make mismatch` (48 runs, 116 CPU-minutes, plus the balance
bench for the noise at -20 C, 27), `make crossings` (33 CPU-minutes, and 27 for the startup bench
again after its mend; about 10 minutes wall with six at once on the latch at mx = 8), `make scurve`
(the S-curve: about 11 CPU-minutes a run), `make tau8` (the eight-bank tau run on the regulator:
about 50 CPU-minutes, plus the one-bank tau run for s0), `make skewcheck` (the entropy command's
skews against bisection: 6.3 CPU-minutes a sample, two samples). Results: `docs/crossings.md` and the design
notes. `make mismatch`, `make parity` and `make crossings` were repeated on the latch at mx = 8,
mc = 4 (trees of f52dff7 to 95f4b28); on the tree of d710ee8 (bank decoupling m = 160, the divider's
string halved and re-centred) `make guards`, `make scurve`, `make tau8` (tau 125.37 ps with the
balance point free, ridge.tau_fit: design notes, the eight-bank tau run), the balance bench of `make
mismatch` at -20 C and the island bench at the six crossings were run again.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the EDA image:
ngspice, KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) and `signoff`):

    make          # the main job: draws the array, then the whole macro on transistors at typical
    make check    # what CI runs: installs the Python packages (pytest, klayout, gdstk, numpy,
                  # matplotlib), draws the array,
                  # runs the tests, then `signoff run signoff/array.toml` (the drawn array: DRC, LVS,
                  # extraction, its row and planted faults) beside `signoff run signoff/ridge.toml`
                  # (the whole sign-off), then prints the open items of signoff/pending

The project needs the installed sign-off command `signoff` (`signoff help`). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, `signoff/pending`, which `make check` prints.

Other targets: `make layout` (the GDS of ridge_array16 into `build/layout/`, never committed),
`make rules` (the kit's LU.b and wide-line space rules measured on it), `make benches` (the
generated includes under `benches/inc/`), `make plots` (the datasheet's PNGs from the run folders of
a whole sign-off run), and the recorded runs outside CI: `make guards`, `make parity`,
`make mismatch`, `make crossings`, `make scurve`, `make tau8`, `make skewcheck` (configurations in
`benches/recorded/`). The entropy estimate of a bit file: `python3 -m ridge.estimator FILE`; the
production trim on a file of counts: `python3 -m ridge.trim FILE`. The datasheet:
`docs/datasheet.md`.

## Files

`circuit/` one hand-written SPICE subcircuit a block · `layout/` the array's drawing script and its
PNG writer · `benches/` ngspice decks, one a figure group; `benches/inc/` their generated includes,
`benches/gen/` the generators; `benches/recorded/` the configurations of the recorded runs ·
`benches/tables/` gm/ID and delay tables with their generator · `ridge/` Python product code (the
latch-array model and its characterisation, the entropy and agreement commands, the SP 800-90B
estimator, the production trim search, bench measurements, the rules check, the mismatch
statistics, the S-curve's probit fit, the eight-bank tau run's fit) · `rtl/` the counter
(SystemVerilog) · `tb/` its Icarus benches · `flow/` its stock OpenROAD flow script · `tests/`
pytest, `tests/cases/` its inputs, `tests/faults/` the planted faults · `signoff/` the
configurations, the copy of the locked limits, the open items · `docs/` datasheet, design notes,
review table, the plots and their generator (`docs/plots/`), the layout's PNG.
