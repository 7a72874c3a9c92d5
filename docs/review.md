# Ridge — review table

Each finding of the design review of the plan (Ridge design review, findings F1-F15), and each case
of the second review of the plan (cases 1-4), with the test or run that shows it handled and its
latest result. All figures are schematic (nothing is drawn yet). "signoff sim" is
`signoff sim signoff/ridge.toml BENCH --corner C`; "scratch" is a project deck run by hand at one
corner with the kit's models added; "sign-off run" is the whole `signoff run signoff/ridge.toml` of
this commit (its report: build/signoff/ridge/report.json).

## Findings of the design review

| # | finding | test or run | latest result |
|---|---|---|---|
| F1 | The observe select changes the balance of the latch it selects | `balance` bench: latch j's balance skew by bisection with SEL=j, j^1 and far, over σn | signoff sim, tt, no mismatch, one bank on a 0.95 V bench supply: largest shift 0.00098 ps (at the bisection's resolution) against σn = 1.09 ps, sel_shift_sigma = 0.0009 (≤ 0.1 wanted). Other corners and mismatch samples not run |
| F2 | Code-by-code model draws invent trim gain; a shared clock net makes skew unmeasurable | pins: SN and RN are separate pins of ridge_latch and ridge_array16, tied in ridge_bank; the model tests come with the model | pins done (circuit); the model and its tests are not built (signoff/pending) |
| F3 | .ac benches can't see "all latches switching"; CLK high parks the latches metastable | `loop` and `psrr` hold CLK low with the whole ridge_core at rest as the light load, and add a kit rppd resistor for the heavy end (≈70 uA); both print the island current at each operating point | scratch tt/ss/ff: light end 1.09/0.024/30.7 uA, heavy end 67.0/59.8/102 uA at code 0. The transient cross-checks (clock-start step, 100 kHz sine) are not built |
| F4 | A partner latch steers its neighbour through the shadow XOR | XOR and shadow XOR driven from the T1 taps (ridge_array16, ridge_bank); `balance` bench: partner forced to 0 then 1 | signoff sim, tt, no mismatch: shift 0.0195 ps, neighbour_shift_sigma = 0.018 (≤ 0.1 wanted) |
| F5 | The loop budget omits the divider-tap pole | `loop` bench, Tian probe at the OTA output with the divider inside the loop; 0.2 pF cap_cmim feed-forward across the top segment | sign-off run: pm_deg = 83.4 / 85.1 / 79.1 deg at tt / ss / ff (worst of codes 0 and 7, both load ends; ≥ 45 locked). The .ac from the island to the OTA gate that shows the tap pole alone is not built |
| F6 | hv devices over their rating when VDDA > 3.0 V | `startup` prints lv_max_v and hv_max_v over every start-up case | scratch: hv_max_v 3.303/3.004/3.603 V, lv_max_v 1.223/1.221/1.320 V at tt/ss/ff (1.320 V is the VDD rail itself at ff). Not printed by the macro bench |
| F7 | The sampling edge is also the latches' reset edge | `hold` bench, codes 0 and 7: hold_ps, setup_ns | signoff sim at the crossing ff, 85 C, VDD 1.08 V, VDDA 3.6 V, codes 0 and 7, no mismatch: hold_ps = 2369.6, setup_ns = 196.16 (hold ≥ 500 ps wanted). Other corners not run |
| F8 | Level shifters fail at rail combinations no locked corner reaches | `shift` bench: both shifters with their next stage, both directions; DC current margin by hand | signoff sim tt: flips = 24 of 24; scratch ss -20 C, ff 85 C, sf -20 C, fs -20 C: 24 of 24 each. Current margin: ridge_lshift 5.6× at ss and sf, -20 C (0.95 → 1.32 V); ridge_hvshift 11.8× at ss, 12.6× at sf, -20 C (1.08 → 3.6 V); ≥ 2× wanted |
| F9 | Start-up tested in one order only | `startup` bench: VDDA ramp, IBIAS late, VREF late, VDD late, VDD lost, TRIM 0→7 and 7→0 clocked, TRIM 7→0 with the clock stopped | sign-off run: peak_v = 1.223 / 1.221 / 1.230 V and settle_us = 51.8 / 78.6 / 31.2 us at tt / ss / ff (≤ 1.32 V and ≤ 100 us locked). With IBIAS absent the island stays below 0.3 mV until the bias arrives (scratch, ff 85 C). The clocked cases load the island with a bench current source standing in for the core's charge per cycle (8 pC at 1.2 V) |
| F10 | The OTA runs out of output headroom at sf under full load | `regload` bench: DC load sweep 0-40 uA | scratch sf, -20 C, VDDA 3.0 V, wcs: OTA output 522 mV above the Gm gate at 40 uA (≥ 150 mV wanted); tt 739, ss 590, ff 871 mV. Load regulation is 1.0-1.5 mV/uA (code 0, ss: 35 mV low at 40 uA) |
| F11 | The count budget can't be met; the XOR needs a sum, not a count | `noise` bench gives σn; the entropy command with σs, the kT/C bound and the sum comes with the model | signoff sim / scratch: white node noise 884/814/970 uV at tt/ss/ff against √(kT/C) of 868/839/929 uV (within 1.5×, as wanted). σs and the sum: not built |
| F12 | τ can't reach the 100 ps target; 150 ps pushes power | `latch_m` τ for m = 1, 2, 4, 8 at ss -20/85 C; `tau` and `power` | m = 4 chosen (design notes: 136 ps at ss, -20 C in `latch_m`); tau_ps and power_uw: see the sign-off run (README) |
| F13 | Charge, droop, current and CL budgets contradict each other | `latch_m` charge per edge; `macro` prints the droop on each rising edge and the island voltage before it; `tau` clocks all 8 banks | 35.5 fC a latch unit on the rising edge at tt → ≥ 170 pF for 30 mV; the island has ≈ 190 pF. Droop in the tau bench: 10.6 mV (ss, -20 C) and 15.1 mV (ss, 85 C); in the macro bench 20.0 and 20.1 mV at tt (two samples, sim macro), 25.3 mV at ff (sample 1) |
| F14 | An OTA gain at the top of 25-35 dB breaks the 45° margin | `loop` prints A, UGB, the OTA pole and pm_deg, codes 0 and 7, both load ends | scratch: A = 24.2-24.9 dB at tt/ss/ff (22-27 wanted); OTA pole 4.1-5.7 × UGB at ff (≥ 5 × wanted: missed at three of four ff cases, since the array at rest leaks 31-34 uA there), 7.5-44 × at tt and ss |
| F15 | The run-time budgets don't add up | timed macro runs; the wall time of one whole `signoff run` on 8 cores | 93.6 s a clock at tt (sim macro, sample 2, eight runs sharing 8 cores), so a 40-clock run takes about an hour against the plan's 25 min; 103 s a clock at ss (sample 1, 40 clocks in 69 min); the whole sign-off is about 80-90 min on 8 cores against the 30-minute aim (README) |

## Cases of the second review of the plan

| case | what was found | handled by | latest result |
|---|---|---|---|
| 1 | With VDDA up before the core rail, the TRIM shifters are undefined and the island can rise to VDDA | ridge_hvshift reads code 0 while VDD is absent (a VDD detector on VDDA forces Y low); `startup` runs VDD late and VDD lost, both counted in peak_v and settle_us | fixed: the sign-off run's peak_v (worst 1.230 V) and settle_us (worst 78.6 us) include both cases; VDD lost settles at code 0 in 31-69 us (scratch, tt/ss/ff) |
| 2 | The entropy row re-trims each die at each corner, but a real die is trimmed once | the entropy command, when built, measures each unit's skew at the 8 codes and at the trim temperature, -20 and 85 C as one vector, trims once at the trim temperature and reports the lowest hmin_95 over temperature at that code | not built yet: the rule stands in signoff/pending |
| 3 | A downward trim step with the clock stopped can take longer than 100 us | `startup` runs TRIM 7 → 0 with the clock stopped; the divider draws 1.2-1.5 uA and serves as the island bleed | fixed: 47-68 us (scratch, tt/ss/ff); the sign-off run's settle_us (worst 78.6 us, the late reference at ss) includes it |
| 4 | The observe path can be broken while every row passes | `macro` steps SEL in each reset half through 9k mod 128, which reaches all 8 banks and all 16 latches of a bank; the project row observe_path holds obs_errors = 0 at every corner | obs_errors = 0 in every macro run that reached 40 clocks (tt both samples, ss and ff sample 1; all 8 banks and 16 in-bank positions reached); the row observe_path stays pending because two runs (ff and ss, sample 2) stopped early (README) |
