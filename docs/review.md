# Ridge — review table

Each finding of the design review of the plan (Ridge design review, findings F1-F15), each case of
the second review of the plan (cases 1-4), each finding of the review of the first cut (R1-R8) and of the third review (R9-R15),
with the test or run that shows it handled and its latest result. "CI run" is the `.ci/run` of
commit ad24ea4 on a clean clone (8 cores, 2026-12-25), whose `signoff run signoff/ridge.toml` ran
every row (it failed only on function_typical, which had no figure and was not yet listed open);
"first-cut CI" is the `.ci/run` of commit c478ef1 (2026-12-24, schematic throughout). "signoff sim"
is `signoff sim signoff/ridge.toml BENCH --corner C`; "the `.ci/run` of commit 1ad5780" is the later clean-clone run
(8 cores, 2026-12-25, SIGNOFF FAIL on the power bench's stopped sample, mended after it); "the `.ci/run` of db2c93a" is the clean-clone run of the tree with the third review's repairs (8 cores, 2026-12-25, 48.3 minutes wall, SIGNOFF OPEN with every failing row in signoff/pending, the array SIGNOFF PASS); "scratch" is a project deck run by hand at one
corner with the kit's models added. Figures say extracted where the drawn array was simulated
through its extraction, schematic otherwise.

## Findings of the design review

| # | finding | test or run | latest result |
|---|---|---|---|
| F1 | The observe select changes the balance of the latch it selects | `balance` bench: latch j's balance skew by bisection with SEL=j, j^1 and far, over σn; project row select_balance (≤ 0.1 σn, tt, ss, ff) | CI run, extracted, no mismatch, one bank on a 0.95 V bench supply: sel_shift_sigma = 0.0011 / 0.0021 / 0.0016 at tt / ss / ff (σn = 0.92 / 0.47 / 1.25 ps): met. The row is now in `make guards` (README). Mismatch samples not run |
| F2 | Code-by-code model draws invent trim gain; a shared clock net makes skew unmeasurable | pins: SN and RN are separate pins of ridge_latch and ridge_array16, tied in ridge_bank; the model draws each latch's 24 skews (8 codes × 3 temperatures) as one vector from the units' mean and covariance (ridge/model.py); product tests: equal skews at every code give no trim gain, the drawn vectors keep the units' adjacent-code correlation within 0.05 and their trim gain within 2 latches on a synthetic set of 400 units (tests/test_model.py); the entropy command prints both against its 32 extracted units | tests pass; the entropy command in the `.ci/run` of de8b2c3 (six runs): lowest adjacent-code correlation 0.99833-0.99952 (units) against 0.99824-0.99953 (model), within 0.0001 in every run; trim gain of the units 8-28 against the model's 5.4-16.3 latches of 128 (the units' figure is one draw of 32 latches: 0.45-2.08 of the model's spread over such draws), the units above in every run: open (signoff/pending f2_trim_gain; design notes: the units' trim gain above the model's) |
| F3 | .ac benches can't see "all latches switching"; CLK high parks the latches metastable | `loop` and `psrr` hold CLK low with the whole ridge_core at rest as the light load, and add a kit rppd resistor for the heavy end (≈70 uA); both print the island current at each operating point. Transient cross-checks in `xcheck` (the regulator alone, the clocked core stood in for by its measured charge per cycle): the clock-start step and a small load step (rows clock_start_margin, load_step_margin), the 100 kHz VDDA sine while clocked as the difference of two runs with 100 and 50 mV (psrr_clocked_agree within 3 dB of .ac, psrr_clocked) | `.ci/run` of 20170c2: pm_deg 80.65-82.28, psrr_db 37.34-39.67; the steps show no ringing at any corner or code (the bound 76.3 deg printed; .ac at the same load 82-87 deg); rejection while clocked 37.60-39.79 dB, within 0.025 dB of .ac, with the stand-in at the charge measured in the `.ci/run` of d6c8ea9 (which read 37.64-39.81 dB, within 0.040 dB, at the older charge): met |
| F4 | A partner latch steers its neighbour through the shadow XOR | XOR and shadow XOR driven from the T1 taps (ridge_array16, ridge_bank); `balance` bench: partner forced to 0 then 1; project row neighbour_balance (≤ 0.1 σn, tt, ss, ff) | CI run, extracted, no mismatch: neighbour_shift_sigma = 0.0021 / 0.079 / 0.0016 at tt / ss / ff: met (the schematic's 0.122 at ss fell to 0.079 with the drawn array's wiring; design notes). The row is now in `make guards` |
| F5 | The loop budget omits the divider-tap pole | `loop` bench, Tian probe at the OTA output with the divider inside the loop; 0.4 pF cap_cmim feed-forward across the top segment (the string halved to 400 kOhm); `xcheck`: the .ac from VISL to the OTA's (-) input with and without the cap, row tap_flat (≤ 11.3 deg at the UGB) | `.ci/run` of 20170c2: pm_deg 80.65 / 80.84 / 82.28 at tt / ss / ff; the tap pole alone at 13-30 MHz (up to 9.7 deg of lag at the UGB, ss); with the cap the tap leads 2.9-7.8 deg over corners and codes (each corner's worst 3.7-7.8 deg; tap_flat met) |
| F6 | hv devices over their rating when VDDA > 3.0 V | `startup` prints lv_max_v and hv_max_v over every start-up case | first-cut CI: hv_max_v 3.303 / 3.004 / 3.603 V, lv_max_v 1.223 / 1.221 / 1.320 V at tt / ss / ff (1.320 V is the VDD rail itself at ff). Printed only; no row yet. Not printed by the macro bench Since (startup at the locked corners and at the crossings, make crossings, tree of commit b549dce with the startup bench's trim-step source mended): hv_max_v 3.6026 V at ff and 3.6025 V at ff with wcs, 2.6 mV over the 3.6 V rail taken as the ceiling; node not yet found; listed in signoff/pending (hv_ceiling) |
| F7 | The sampling edge is also the latches' reset edge | `hold` bench, codes 0 and 7: hold_ps, setup_ns; project row hold_margin (≥ 500 ps at the crossing ff, 85 C, VDD 1.08 V); the bench waits the macro's 20 us clock-free pre-roll, and its forcing currents are on only while CLK is high | signoff sim hold (`make guards`' configuration) on the tree of d710ee8, extracted, no mismatch: 2510 ps at code 7, 3370 ps at code 0, island at the first edge 1.2084 / 0.9569 V: met. Held on through reset, the forcing currents had loaded the island by 64 uA (0.929 V at code 0; design notes: hold bench's forcing currents held the island under its code) |
| F8 | Level shifters fail at rail combinations no locked corner reaches | `shift` bench: both shifters with their next stage, both directions, at every pairing of the low and high rails; project row shifter_flips (24 of 24, tt, ss, ff); DC current margin by hand | signoff sim: flips = 24 of 24 at tt, ss and ff (worst delays 568 ps lshift, 10.7 ns hvshift); met. Earlier scratch runs at sf and fs, -20 C: 24 of 24 each. Current margin: ridge_lshift 5.6× at ss and sf, -20 C (0.95 → 1.32 V); ridge_hvshift 11.8× at ss, 12.6× at sf, -20 C (1.08 → 3.6 V); ≥ 2× wanted |
| F9 | Start-up tested in one order only | `startup` bench: VDDA ramp, IBIAS late, VREF late, VDD late, VDD lost, TRIM 0→7 and 7→0 clocked, TRIM 7→0 with the clock stopped | CI run (reworked regulator): peak_v = 1.2546 / 1.2491 / 1.2518 V and settle_us = 54.8 / 78.4 / 34.0 us at tt / ss / ff (≤ 1.32 V and ≤ 100 us locked): met. With IBIAS absent the island stays below 0.3 mV until the bias arrives (first-cut scratch, ff 85 C). The clocked cases load the island with a bench current source standing in for the core's charge per cycle (8 pC at 1.2 V) |
| F10 | The OTA runs out of output headroom at sf under full load | `regload` bench: DC load sweep 0-40 uA; project row ota_headroom (≥ 150 mV, tt, ss, ff) | CI run: headroom_mv = 211.8 / 224.6 / 186.0 at tt / ss / ff (reworked OTA, its output resting at the Gm replica's voltage): met. Load regulation 0.36-0.77 mV/uA (`regload`). The sf, -20 C crossing is not yet run on the reworked OTA Crossings (make crossings, schematic; docs/crossings.md): headroom 174.5-242.4 mV at all six crossings incl. sf, -20 C: holds; island_error 18.37 mV at ff, 85 C, VDDA 3.0 V, bcs (limit 18): over, listed in signoff/pending (crossing_island_error) |
| F11 | The count budget can't be met; the XOR needs a sum, not a count | `noise` bench gives σn; project row noise_ktc (σn over √(kT/C) of the node within 1.5× either way, tt, ss, ff); the entropy command prints σs, σn beside √(kT/C) of the node as skew, and Σ ln(1/|1-2p|) of the sixth-lowest die before (code 0) and after trim | noise_ktc 1.001-1.050 (`.ci/run` of 20170c2); the entropy command (model, `.ci/run` of de8b2c3, six runs): σn 0.223-0.316 ps against √(kT/C) of the node 0.211-0.281 ps as skew at code 0, 25 C (1.05-1.16×); σs/σn at -20 C, code 0: 3.88-8.17 (target ≤ 13); Σ ln(1/|1-2p|) of the sixth-lowest die 25.5-52.8 at its trimmed code and 14.1-40.0 at code 0 (budget ≥ 3.4, 5.5 for 0.99), so hmin_95 (0.99246-0.99316) is set by the estimator's own 1,000,000-bit bound, as in the reference design's 0.994-0.996 |
| F12 | τ can't reach the 100 ps target; 150 ps pushes power | `latch_m` τ for m = 1, 2, 4, 8 at ss -20/85 C; project row latch_tau_floor (the chosen m on a 0.92 V island, code 0 less the droop budget, ≤ 150 ps at ss, -20 and 85 C); `tau` and `power` | m = 4 chosen: signoff sim latch_m at ss gives 135.8 ps at -20 C and 80.2 ps at 85 C (m = 1/2/8: 207/162/119 ps at -20 C); met. The 125 ps schematic target of the plan is missed by the single latch at 0.92 V; tau_ps and power_uw: README |
| F13 | Charge, droop, current and CL budgets contradict each other | `latch_m` charge per edge; `macro` prints the island voltage before each rising edge, the largest droop after one and the charge drawn from VDDA per clock; project row island_droop (≤ 30 mV, every corner, 2 samples); `tau` clocks all 8 banks | `.ci/run` of 20170c2 (extracted; 14 cap_cmim plates, bank decoupling m = 160): island_droop 26.96 mV at ff, code 7, 19.99-22.36 mV elsewhere: met; charge per cycle 12.1-21.1 pC. Earlier: 35.5 fC a latch unit on the rising edge at tt → ≥ 170 pF for 30 mV; the island has ≈ 190 pF. island_droop in the `.ci/run` of commit 1ad5780 (extracted, 40 clocks, 2 samples a corner): 22.1 / 19.7 / 25.5 mV at tt / ss / ff, met; droop in the tau bench 16.1 mV at -20 C and 17.3 mV at 85 C (signoff sim, ss, extracted, from the DC point) |
| F14 | An OTA gain at the top of 25-35 dB breaks the 45° margin | `loop` prints A, UGB, the OTA pole and pm_deg, codes 0 and 7, both load ends; project rows ota_pole_ratio (≥ 5, worst case, tt, ss, ff) and loop_replica (the bench's copy of the regulator within 1 mV of the IP's) | CI run: A = 18.0-27.8 dB over tt / ss / ff (reworked OTA, explicit load); pole_ratio = 7.68 / 6.20 / 10.27: met (the first cut missed it at ff, 4.76); replica_dv_mv below 1.1e-9 mV at every corner: met |
| F15 | The run-time budgets don't add up | timed macro runs; the wall time of one whole `signoff run` on 8 cores | the `.ci/run` of commit 1ad5780: the six 40-clock macro runs took 77-84 minutes each with eight runs at once (115-126 s a clock), 56-63 with four; 5,995 PSP devices at 44 ms a Newton iteration and about 1,600 iterations a clock after the pacing's respacing; whole run 98.2 min wall (README) |

## Cases of the second review of the plan

| case | what was found | handled by | latest result |
|---|---|---|---|
| 1 | With VDDA up before the core rail, the TRIM shifters are undefined and the island can rise to VDDA | ridge_hvshift reads code 0 while VDD is absent (a VDD detector on VDDA forces Y low); `startup` runs VDD late and VDD lost, both counted in peak_v and settle_us | fixed: the first-cut CI's peak_v (worst 1.230 V) and settle_us (worst 78.6 us) include both cases; VDD lost settles at code 0 in 31-69 us (scratch, tt/ss/ff) |
| 2 | The entropy row re-trims each die at each corner, but a real die is trimmed once | the entropy command measures each unit's skew at the 8 codes at 25 C, -20 and 85 C as one vector, trims each die once at 25 C on the counts of 4,096 clocks, and takes each die's lowest figure over the three temperatures at that code; hmin_95 is the sixth-lowest of those (review W5); a product test holds five dies failing only cold and five only hot, which must fail (tests/test_estimator.py) | test passes (hmin_95 0.85 there, where the worst of the per-temperature sixth-lowests would read 0.97); entropy and entropy_stretch met in the `.ci/run` of de8b2c3 (hmin_95 0.99246-0.99316 over tt, ss, ff × 2 samples) |
| 3 | A downward trim step with the clock stopped can take longer than 100 us | `startup` runs TRIM 7 → 0 with the clock stopped; the divider (400 kOhm since the island's decoupling grew: 3.0 uA at 1.2 V) is the island bleed | `.ci/run` of 20170c2: cases 5 and 8 settle in 46 and 44 us at ss (19.6-31.6 us at ff, tt); startup_settle 78.2 us is the late reference at ss |
| 4 | The observe path can be broken while every row passes | `macro` steps SEL in each reset half through 9k mod 128, which reaches all 8 banks and all 16 latches of a bank; the project row observe_path holds obs_errors = 0 at every corner | obs_errors = 0 in every macro run that reached 40 clocks (tt both samples, ss and ff sample 1; all 8 banks and 16 in-bank positions reached); the row observe_path stays pending because two runs (ff and ss, sample 2) stopped early (README) |

## Review of the work orders for the second and third steps (W1-W5)

| # | finding | handled by | latest result |
|---|---|---|---|
| W1 | The CI budget can't hold everything the orders added | a CPU table from timed runs decides what runs in CI (README: run time and CPU plan); guards too long for it are recorded make targets | the `.ci/run` of de8b2c3: 66.6 minutes wall on 8 cores (90 planned, 120 the limit); besides the six macro runs about 223 CPU-minutes against the plan's about 200 (open: signoff/pending cpu_plan) |
| W2 | The entropy command's run time contradicts what it must simulate | skews from two transients a condition with all 32 units in each, read through the delay law; checked once against bisection on the same units (`make skewcheck`); the model's tau from the units of the extracted array on a bench island at the code's voltage; its run time in the CPU table | make skewcheck (tt, both samples, this tree's method): 0.049-0.086 ps rms over the units within 1 ps of balance, sigma_s -2% to +11% against bisection (design notes: how the entropy command reads the units' skews); 11.1-14.7 CPU-minutes a run in the `.ci/run` of de8b2c3 |
| W3 | The second step spends tau's attempts on the schematic | the array script draws the latch sizes as parameters; every tau attempt extracted | design notes: tau read on its plateau, and the attempts on the extracted array (A1-A3, all extracted) |
| W4 | The own script for two IHP rules was said to contradict the specification | kept as a measurement of the drawn layout (`make rules`, ridge/ihp_rules.py, with its tests) | README: LU.b 2.95 um worst; no wide-line neighbour within a rule's probe |
| W5 | hmin_95 could pass with 15 dies failing across temperature | each die's figure is its lowest over -20, 25 and 85 C at its one code; hmin_95 the sixth-lowest of those (ridge/estimator.py, ridge/model.py); a product test holds the failing case | tests/test_estimator.py: five dies failing only cold and five only hot give hmin_95 0.85 (the worst of per-temperature sixth-lowests would read 0.97); see case 2 above |

## Review of the first cut (R1-R8)

Figures below are from the `.ci/run` of commit ad24ea4 on a clean clone (8 cores, 2026-12-25) unless
the row names another run: "extracted" where the run simulated the drawn ridge_array16 through its
capacitance-only extraction (every deck that instantiates the array), "schematic" otherwise.

| # | finding | test or run | latest result |
|---|---|---|---|
| R1 | The island sits far under its code while clocked | ridge_regulator reworked (K = 40, Rs 33 kOhm, OTA tail 8 uA with cascodes, explicit load to a Gm replica); `island` bench (regulator alone, codes 0 and 7, loads 0 and 40 uA), project row island_error (≤ 18 mV, tt, ss, ff); `macro` prints the clocked island's mean (visl_mean_mv) | island_error 12.7 / 10.2 / 15.6 mV at tt / ss / ff (schematic regulator): met. Load regulation 0.36-0.77 mV/uA (`regload`, was 1.0-1.5). Clocked island: in the `power` runs (10 clocks, tt, code 7, extracted, the `.ci/run` of commit ad24ea4) the island's mean is 1.210 and 1.219 V against 1.200 V nominal (the first cut: 1.157 and 1.101 V); the clocked island at code 0 over the 40-clock macro runs (visl_mean_mv, `.ci/run` of commit 1ad5780, extracted): 955.6 / 961.4 mV at tt, 959.0 / 964.2 at ss, 948.8 / 955.0 at ff, against 950 mV nominal |
| R2 | The OTA's offset moves the island by 30-40 mV (1σ) | input pair 28/0.7 um (19.6 um²) and mirror 5/4 um (20 um²); project rows island_sigma_code0 and island_sigma_code7 (σ of VISL over 30 fixed-seed samples at tt, ≤ 10 mV) | σ = 5.08 mV at code 0 and 6.56 mV at code 7 (30 samples, tt): met. Single samples lie up to 30 mV from their code; the trim picks its code by the latches' ones-fractions, not by voltage |
| R3 | τ is measured on an idle island by a fit that leans on large skews | `tau`: the small-signal slope over 1-10 ps on the extracted array, after 6 clocks of all eight banks on the regulator at code 0; prints the island at the test edge and the local slopes from 0.5 to 50 ps | ss, extracted, from the bench's DC point (Sparse solver; design notes: tau bench's operating point): tau_ps 164.6 ps at -20 C, over the 150 ps limit (island 0.9565 V at the test edge, droop 16.1 mV; local slopes 211.3 ps at 0.5-1 ps falling to 146.0 ps at 7-10 ps) and 107.2 ps at 85 C (island 0.9545 V) (signoff sim tau on the tree of commit 1ad5780). The row stands in signoff/pending with that figure; no latch or layout lever is yet tried on the extracted array (design notes: latch time constant on the extracted array) |
| R4 | Two of six macro runs stop in the solver at the latches' reset | pacing placed from the island clock's edges (after each rising edge breakpoints every 160 ps from 0.9 to 3.78 ns and every 340 ps from 4.1 to 7.5 ns; after each falling edge every 430 ps from 0.9 to 9.5 ns, which covers the reset behind the delay cells and the trees behind it; steps in a window at most about 0.4 of the spacing); `.ic` of the reworked regulator limited to its slow nodes | met: with the respaced pacing (design notes: a 40-clock run does not finish in 90 minutes) all six 40-clock runs of the `.ci/run` of commit 1ad5780 finished (77-84 minutes with eight runs at once), 0 bit errors and 0 observe errors each, 11-29 parity changes, droop at most 25.5 mV; the two runs that stopped in the first cut (ff sample 2 at 2.404 us, ss sample 2 at 9.605 us) ran through there and in a signoff sim of ss and ff before it. The power bench, at code 7, stopped in its first regeneration with the new spacing and keeps the first one (design notes) |
| R5 | The review's guards do not run in CI | project rows select_balance, neighbour_balance (F1, F4), hold_margin (F7), shifter_flips (F8), noise_ktc (F11), ota_headroom (F10), ota_pole_ratio (F5, F14), loop_replica, island_droop (F13), latch_tau_floor (F12): every one in `signoff/ridge.toml`, so CI runs each | extracted where the bench holds the array: neighbour_shift_sigma 0.0021 / 0.079 / 0.0016 and sel_shift_sigma 0.0011 / 0.0021 / 0.0016 at tt / ss / ff (met; the schematic's 0.122 at ss is gone); ota_pole_ratio 7.67 / 6.19 / 10.24 (met); ota_headroom 212 / 225 / 186 mV (met); loop_replica below 5e-10 mV; in the `.ci/run` of commit ad24ea4 every one of these rows was run: shifter_flips 24 of 24, noise_ktc 0.971-1.044, latch_tau_floor 135.8 ps, hold_margin 2301.3 ps; island_droop (the macro runs) was first measured in the `.ci/run` of commit 1ad5780: 25.5 mV worst, at ff. Since that run, select_balance, neighbour_balance and hold_margin are a recorded make target (`make guards`, benches/recorded/guards.toml), as the CPU table does not hold them (README) |
| R6 | The function rows pass with a parity-tree input missing | `parity` bench: the 128-latch core on a bench island, latch states forced by bench currents (two all-zero cycles, a walking thermometer through the 16 inputs of bank 0, then one latch in each of banks 1-7); PAR and RND checked each cycle; project rows parity_errors (= 0) and parity_inputs (24 of 24 inputs seen to flip both) | met at tt, ss and ff (`make parity`, extracted arrays; recorded, not in CI): parity_errors 0 and inputs_toggled 24 of 24 at each corner on the tree of commit 27adf98 (latch mx = 8, mc = 4; 14-15 minutes a run), as on that of 1ad5780 (28-31 minutes a run); the bench is paced after each clock edge at reltol 1e-3 and starts from `uic` (design notes: parity bench stopped at the clock edges) |
| R7 | Script-typed decks without their script | `benches/gen/make_macro_inc.py` and `benches/gen/make_tau_inc.py` write every machine-typed part (pacing, noise sources, select sequence, saves, records, forced patterns, the hold bench's forcing currents, tau banks) into `benches/inc/*.inc`, each headed GENERATED; the decks are hand-written and short; `tests/test_generated.py` fails if an include differs from what its script writes | the decks: macro.sp 81 lines, power.sp 92, parity.sp 67, tau.sp 148; the test passes (pytest, this tree) |
| R8 | CI time grows with every remaining part | the README's CPU table from timed runs; the whole `.ci/run` on a clean clone | the `.ci/run` of commit 1ad5780: about 660 CPU-minutes, 98.2 min wall on 8 cores, over the 90-minute budget (the limit is 120); it ended SIGNOFF FAIL on the power bench's stopped sample 2, mended after it (not yet run whole again). Per-bench table: README; the `.ci/run` of de8b2c3 (the model, the counter and their faults added): 66.6 min wall, about 520 CPU-minutes |
| R9 | Both τ benches read τ off its plateau | `tau` (one bank: the extracted array in its bank's schematic clock buffer and trees, bench island at 0.95 V through 1 kOhm with one eighth of the island's cap_cmim and the bank's MOS decoupling) and `latch_m`: the unit's balance skew s0 first (bisection, its noise off), delays at s0 + 0.01 to 0.3 ps, the five local slopes and their spread printed, τ only if the spread is at most 3%; `.options reltol=1e-6` in both decks (design notes: tau read on its plateau) | the `.ci/run` of 20170c2, ss, extracted, latch at mx = 8, mc = 4, bank decoupling m = 160: tau_ps 138.76 ps at -20 C (slopes 138.32-139.45, spread 0.82%, island 0.9382 V at the edge, droop 12.1 mV) and 88.45 ps at 85 C (0.24%): met (140.87 / 89.33 ps at m = 80); the eight-bank run on the regulator (`make tau8`, tree of d710ee8): island 0.9583 V at the test edge, no plateau referred to the one-bank bench's s0, tau 125.37 ps with the balance point free (ridge.tau_fit: local slopes 123.1-126.1 ps, residuals within 0.18 ps): the one-bank bench is the conservative reading; latch_tau_floor 165.39 ps at -20 C (0.61%) and 96.68 ps at 85 C on its fixed 0.92 V: not met (signoff/pending). The old latch on the same bench: 171.00 / 102.61 ps; latch_m 186.32 / 102.73 ps |
| R10 | The latch misses 150 ps at ss, -20 C | three recorded attempts on the tau bench, each drawn (gdstk, `--set`), extracted and run (design notes: tau read on its plateau): A1 mx = mc = 8; A2 A1 with three times the bank decoupling; A3 mx = 8, mc = 4 (kept) | A1 141.72 ps, A2 136.75 ps, A3 140.87 ps at -20 C (89.33 ps at 85 C); with the bank decoupling since doubled for the droop, 138.76 / 88.45 ps (`.ci/run` of 20170c2): the row is met with 7.5% margin, not the 10% aimed at; array 191.78 x 10.8 um (+20%), 35% more charge per rising edge; τ against island voltage 0.92-1.20 V in the design notes; no well bias block was built |
| R11 | σn inflated; its guard could not fail | `noise`: the differential mode (Q and QB untied): Cd from the port's admittance, in_d_na; noise_ktc compares the noise the project uses with sqrt(γ kT/Cd); `balance`: the current from the SN edge; the reset devices' white noise (.noise of the latch in reset, excess noise inside) integrated against the decision's impulse sensitivity, in quadrature; the S-curve (`make scurve`, benches/recorded/scurve.sp, ridge/probit.py), which also runs the balance bench's methods on its own latch | noise_ktc 1.011 / 1.001 / 1.050 at tt / ss / ff (mx = 8; met); scratch copies with a wrong capacitance read 0.60-0.61 and 1.71-1.87 (fail). S-curve at mx = 8 (ss, -20 C): 0.290 ± 0.015 ps, evaluate only 0.214 ± 0.011 ps; on that latch the mended reset part reads 1.10x the S-curve's, the static evaluate part 1.20x, the whole 1.15x (the old single-pulse weight was 0.74x). balance on the tree of d710ee8 (extracted): σn 0.218 / 0.333 / 0.424 ps at ss / tt / ff, select_balance 0.0045 / 0.0029 / 0.0023 σn, neighbour_balance 0.0359 / 0 / 0.0092 σn (met). σs/σn at tt, -20 C: 4.65 / 3.82 at codes 0 / 7 (σn 0.2765 / 0.2225 ps): under 13, not near 10 (signoff/pending: sigma_ratio; the evaluate part's method: sigma_n_method) |
| R12 | CI can't hold the rest of the specification | the tau row on one bank (8-9 CPU-minutes a run in CI); the eight-bank run a recorded target (`make tau8`, read by ridge.tau_fit); the array's sign-off beside the main one in `make check`; the README's CPU table with the runs still to come reserved by estimate | the `.ci/run` of 20170c2 on a clean clone: 52.7 minutes wall on 8 cores (slowest macro run 49.0 minutes; everything but the macro about 129 CPU-minutes, about 199 with the reserve for the parts still to come): within 90 minutes. Per-bench table: README; the `.ci/run` of de8b2c3 with every part built: 66.6 minutes wall (slowest macro run 52.0 minutes), everything but the macro about 223 CPU-minutes against the plan's about 200: over by 12% (signoff/pending cpu_plan) |
| R13 | Production sits at code 7, where the macro never ran | the macro's mismatch sample 2 runs at code 7 (TRIM set in `.control` from the seed); every whole-macro run (macro, power, hold) waits a 20 us clock-free pre-roll before its first edge and prints the island there; the island's decoupling raised for the droop (cap_cmim 11 to 14 plates, bank decoupling m = 40 to 160, the divider's string halved so that the clock-stopped 7 → 0 step still settles); the island figures printed only from a run that reached its end | the `.ci/run` of 20170c2 (extracted): all six runs 0 bit errors and 0 observe errors over 39 checked cycles, 16-24 parity changes; island at the first edge 0.955-0.962 V at code 0 and 1.216-1.222 V at code 7; droop 14.09-19.99 mV at code 0 and 19.31 / 22.36 / 26.96 mV at code 7 at ss / tt / ff: island_droop met at both codes (three attempts in the design notes: droop over its budget at code 7). hold_margin (`make guards`, pre-rolled, forcing only while CLK is high): 2510 ps at code 7, 3370 ps at code 0 (ff, 85 C, VDD 1.08 V; signoff sim on the tree of d710ee8; met) |
| R14 | signoff/pending and the docs not true to what was run | signoff/pending lists the partial runs' errors, the σs/σn question, latch_tau_floor as measured, σn's evaluate method, the recorded runs not repeated after the island's change, the entropy item at -20, 25 and 85 C | by reading this tree's signoff/pending against the runs above and the `.ci/run` of 20170c2 (SIGNOFF OPEN, every failing row pending; array SIGNOFF PASS) |
| R15 | The array was drawn with klayout.db | `layout/ridge_array16.py` draws with gdstk (sizes as parameters); KLayout stays for DRC, LVS and the PNG; `tests/test_layout_gdstk.py` | XOR of the gdstk and the earlier klayout.db GDS at the same sizes: no difference on any layer, labels equal (scratch); `signoff run signoff/array.toml` on the gdstk drawing at mx = 8, mc = 4: DRC clean, LVS matched (288 devices, 98 ports), array_skew 0.117-0.127 ps (met), the planted route fault caught (0.918 ps) |
