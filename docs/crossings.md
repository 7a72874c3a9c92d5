# Ridge — crossings and latch-unit mismatch (recorded runs outside CI)

Two records that CI does not run (Ridge specification, Sign-off: "run each block's shortest bench
once, outside CI, at the crossings that the specification's ranges allow"; Ridge architecture,
Design decisions: What runs in CI). Every figure below says whether the bench simulated the drawn
array through its extraction (**extracted**) or only schematics (**schematic**). All runs were made
on 2026-12-25 on the tree of commit b549dce, with the one bench change named below, one ngspice
thread a run, at most two runs at once on a shared 8-core machine.

## 1. Crossings

### Corners

The corners of `benches/recorded/crossings.toml`. Slow and cold is the locked `ss` corner itself;
the other five are combinations that no locked corner reaches.

| corner | process | VDD | VDDA | temp | res, cap |
|---|---|---|---|---|---|
| ss (locked) | ss | 1.08 V | 3.0 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V | 3.0 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 3.0 V | -20 C | bcs |
| ff_wcs | ff | 1.32 V | 3.6 V | 85 C | wcs |
| sf_cold | sf | 1.08 V | 3.0 V | -20 C | wcs |
| fs_cold | fs | 1.08 V | 3.0 V | -20 C | wcs |

The latch, noise and shift benches feed their circuit from their own rails, so VDD and VDDA do not
reach them: there ss_bcs repeats ss and ff_wcs repeats ff_hot_low (passives do not enter those
circuits), and the tables show the same figures.

### Runs

- **A** `signoff sim benches/recorded/crossings.toml latch_m noise shift island regload startup -j 2
  --corner ss,ff_hot_low,ss_bcs,ff_wcs,sf_cold,fs_cold --out build/crossings` (the `make crossings`
  command at two runs at once): 36 runs, 16.5 min wall, 32.6 CPU-minutes.
- **B** the startup bench again at the same six corners after its trim-step source was mended (below):
  `signoff sim benches/recorded/crossings.toml startup -j 2 --corner ... --out build/crossings_startup`,
  13.6 min wall, 26.8 CPU-minutes.
- **C** the mended startup bench at the locked corners: `signoff sim signoff/ridge.toml startup -j 2
  --corner tt,ss,ff --out build/startup_locked`, 11.1 min wall, 17.1 CPU-minutes: peak_v 1.2546 /
  1.2491 / 1.2518 V and settle_us 54.8 / 78.4 / 34.0 us at tt / ss / ff, the figures of the CI run
  before the change (README, Results).

No bench in these runs holds the drawn array: every figure is **schematic**. The limits are the
locked rows (startup_peak, startup_settle), the project's rows of the sign-off configuration that
the same figure answers (latch_tau_floor, noise_ktc, shifter_flips, island_error, ota_headroom),
and the stretch rows of the crossings configuration, which repeat them.

### Results

| block | bench | corner | figure | limit | holds | run |
|---|---|---|---|---|---|---|
| latch | latch_m | ss | tau_ps 135.8 ps | ≤ 150 ps | yes | A |
| latch | latch_m | ff_hot_low | tau_ps 31.5 ps | ≤ 150 ps | yes | A |
| latch | latch_m | ss_bcs | tau_ps 135.8 ps | ≤ 150 ps | yes | A |
| latch | latch_m | ff_wcs | tau_ps 31.5 ps | ≤ 150 ps | yes | A |
| latch | latch_m | sf_cold | tau_ps 61.4 ps | ≤ 150 ps | yes | A |
| latch | latch_m | fs_cold | tau_ps 60.0 ps | ≤ 150 ps | yes | A |
| latch node noise | noise | ss | vn_over_ktc 0.971 (estimate from .noise) | 0.667-1.5 | yes | A |
| latch node noise | noise | ff_hot_low | vn_over_ktc 1.044 | 0.667-1.5 | yes | A |
| latch node noise | noise | ss_bcs | vn_over_ktc 0.971 | 0.667-1.5 | yes | A |
| latch node noise | noise | ff_wcs | vn_over_ktc 1.044 | 0.667-1.5 | yes | A |
| latch node noise | noise | sf_cold | vn_over_ktc 1.010 | 0.667-1.5 | yes | A |
| latch node noise | noise | fs_cold | vn_over_ktc 1.005 | 0.667-1.5 | yes | A |
| level shifters | shift | ss | flips 24 (lshift 568 ps, hvshift 9.58 ns) | 24 of 24 | yes | A |
| level shifters | shift | ff_hot_low | flips 24 (408 ps, 10.66 ns) | 24 of 24 | yes | A |
| level shifters | shift | ss_bcs | flips 24 (569 ps, 9.59 ns) | 24 of 24 | yes | A |
| level shifters | shift | ff_wcs | flips 24 (408 ps, 10.64 ns) | 24 of 24 | yes | A |
| level shifters | shift | sf_cold | flips 24 (457 ps, 8.63 ns) | 24 of 24 | yes | A |
| level shifters | shift | fs_cold | flips 24 (478 ps, 8.65 ns) | 24 of 24 | yes | A |
| regulator accuracy | island | ss | island_error_mv 10.24 mV | ≤ 18 mV | yes | A |
| regulator accuracy | island | ff_hot_low | island_error_mv **18.37 mV** (code 7, 40 uA: -18.37; code 7, 0 uA: +14.01) | ≤ 18 mV | **no** | A |
| regulator accuracy | island | ss_bcs | island_error_mv 12.30 mV | ≤ 18 mV | yes | A |
| regulator accuracy | island | ff_wcs | island_error_mv 14.78 mV | ≤ 18 mV | yes | A |
| regulator accuracy | island | sf_cold | island_error_mv 10.32 mV | ≤ 18 mV | yes | A |
| regulator accuracy | island | fs_cold | island_error_mv 10.71 mV | ≤ 18 mV | yes | A |
| OTA headroom | regload | ss | headroom_mv 224.6 mV | ≥ 150 mV | yes | A |
| OTA headroom | regload | ff_hot_low | headroom_mv 174.5 mV | ≥ 150 mV | yes | A |
| OTA headroom | regload | ss_bcs | headroom_mv 223.0 mV | ≥ 150 mV | yes | A |
| OTA headroom | regload | ff_wcs | headroom_mv 189.0 mV | ≥ 150 mV | yes | A |
| OTA headroom | regload | sf_cold | headroom_mv 242.4 mV | ≥ 150 mV | yes | A |
| OTA headroom | regload | fs_cold | headroom_mv 231.7 mV | ≥ 150 mV | yes | A |
| regulator start-up | startup | ss | peak_v 1.2491 V, settle_us 78.4 us | ≤ 1.32 V, ≤ 100 us | yes | B (A: the same) |
| regulator start-up | startup | ff_hot_low | peak_v 1.2425 V, settle_us 32.8 us | ≤ 1.32 V, ≤ 100 us | yes | B (A: the same) |
| regulator start-up | startup | ss_bcs | peak_v 1.2453 V, settle_us 41.6 us | ≤ 1.32 V, ≤ 100 us | yes | B (A: the same) |
| regulator start-up | startup | ff_wcs | peak_v 1.2640 V, settle_us 64.8 us | ≤ 1.32 V, ≤ 100 us | yes | B (A: the same) |
| regulator start-up | startup | sf_cold | peak_v 1.2499 V, settle_us 78.8 us | ≤ 1.32 V, ≤ 100 us | yes | B (A: the same) |
| regulator start-up | startup | fs_cold | peak_v 1.2630 V, settle_us 82.0 us | ≤ 1.32 V, ≤ 100 us | yes | B (A: no figure, bench fault below) |

The loop, psrr, parity, hold and macro benches are not in this record (the crossings configuration
lists loop, parity and hold, but `make crossings` runs the six shortest benches only).

### What broke, and why

**Island error at ff_hot_low (circuit; not changed).** At fast process, 85 C, bcs passives and the
low analog rail (3.0 V), the island sits 18.37 mV under code 7's value at 40 uA of load, against the
18 mV (half a code step) of the island_error row; at the locked ff corner (VDDA 3.6 V) the same bench
gives 15.63 mV. Scratch runs of the same bench at ff_hot_low (`build/scratch/crossings/`), one setting
moved at a time:

| ff_hot_low with | island_error_mv | code 7 at 0 / 40 uA | OTA output at 40 uA, code 7 |
|---|---|---|---|
| VDDA 3.0 V (the corner) | 18.37 mV | +14.01 / -18.37 mV | 0.5279 V |
| VDDA 3.3 V | 16.72 mV | +14.82 / -16.72 mV | |
| VDDA 3.6 V | 15.63 mV | +15.63 / -15.06 mV | 0.5142 V |
| VDD 1.32 V (VDDA 3.0 V) | 18.37 mV | +14.01 / -18.37 mV | |

VDD has no effect; VDDA moves the error by 2.7 mV over the rail's range. Cause: the pass device
(hv PMOS, L = 0.5 um) and its mirror diode work at different source-drain voltages: the diode at its
own gate voltage, the pass device at VDDA - VISL (1.79 V at 3.0 V and code 7, 2.38 V at 3.6 V). At
the lower rail the pass device gives less current for the same Gm-branch current (channel-length
modulation), so at 40 uA the OTA's output must sit 13.7 mV higher (`regload`), and with the OTA's
lowest gain (fast, hot, bcs rhigh load) that costs the island about 2-3 mV more; the load regulation
at code 7 goes from 0.767 to 0.809 mV/uA. The error curve at 3.6 V is centred on the code (+15.6 /
-15.1 mV, as designed); at 3.0 V it shifts down and steepens.

Proposed fixes (none applied; circuit files unchanged):
1. Re-centre the OTA's rest point for the middle of the rail rather than its top (the width of the
   replica device in ridge_ota). Shifting the whole curve up by about 2.2 mV gives, by hand,
   ±16.2 mV at ff_hot_low and about +17.8 / -12.9 mV at ff, under 18 mV with little margin at ff.
   Needs the island runs at every locked corner and at ff_hot_low again.
2. Take the rail out of the mirror ratio: a longer pass device and diode (channel-length modulation
   falls about as 1/L) or a cascode on both; either adds capacitance on the pass gate, whose pole
   must stay at least 5x the loop's unity-gain frequency (ota_pole_ratio 6.19 at ss now).
3. More loop gain at the fast, hot end; limited by the OTA gain ceiling of the loop's margin
   (design review F14).
Until one of these lands, the case is a miss of a project row at a crossing, and stands as a row or
an open item.

**Startup stopped at fs_cold (bench fault; mended).** In run A the startup bench at fs_cold stopped in
case 6 (trim 0 → 7 while clocked) with "timestep too small ... trouble with node vdda" at 29.999 us,
1 ns before the trim step, so the run gave no figure. A scratch copy with case 6 alone reproduced it in
10 s. Cause: the trim bits were made by B-sources that switch on `time < ttrim`, a step without any
breakpoint (behind 1 kOhm into 1 fF, about a 1 ps edge), although the bench's comment says 100 ps
edges. Fix (`benches/startup.sp`): a PWL selector that goes from 0 to 1 over 100 ps at ttrim, which
gives the solver its breakpoints; the bits blend k0's and k1's values by it. With it, case 6 at
fs_cold runs through (peak 1.213 V, settled in 0.4 us), all eight cases hold at all six crossings
(run B), and the other five corners give the same peak_v and settle_us as run A.

### Also seen (no row)

- hv_max_v is 3.6025 V at ff_wcs (run A, before the startup change) and 3.6026 V at the locked ff
  corner (run C), 2.6 mV over the 3.6 V analog rail that the plan takes as the hv ceiling (design
  review F6); no row holds it. Where it occurs (which node, which case) was not looked for.

### Repeated on the latch at mx = 8, mc = 4

`signoff sim benches/recorded/crossings.toml latch_m noise shift island regload startup -j 6
--corner ss,ff_hot_low,ss_bcs,ff_wcs,sf_cold,fs_cold --out build/crossings` on the tree of commit
95f4b28 (the recipe of `make crossings`, six at once; about 10 minutes wall), schematic:

- island_error: 18.366 mV at ff_hot_low (limit 18, as before: signoff/pending,
  crossing_island_error); 10.24-14.78 mV at the other five.
- ota_headroom: 174.5-242.6 mV (at least 150).
- startup: peak 1.2431-1.2634 V, settle 32.4-82.8 us (fs_cold): both hold.
- cross_latch_tau (latch_m on its fixed 0.92 V): 165.39 ps at ss and ss_bcs (the same figure as the
  latch_tau_floor row at ss, -20 C: signoff/pending), 47.4 ps at ff_hot_low and ff_wcs, 77.0 ps at
  sf_cold, 82.5 ps at fs_cold.
- cross_noise: 1.0013-1.0502 (0.667-1.5). cross_shift: 24 of 24 at all six.

### The island bench again after the divider change

The divider's string was halved (each segment two devices in parallel) for the island's
decoupling (design notes: droop over its budget at code 7), which moved island_error to 19.44 mV at
ff_hot_low; its top segment was then lengthened to centre the error over the 0-40 uA load range
(design notes: island error over its limit at the fast, hot, low-VDDA crossing). `signoff sim
benches/recorded/crossings.toml island -j 2 --corner ss,ff_hot_low,ss_bcs,ff_wcs,sf_cold,fs_cold`
on the tree of that change, schematic:

| corner | ss | ff_hot_low | ss_bcs | ff_wcs | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| island_error_mv | 12.72 | 15.10 | 14.05 | 15.83 | 12.86 | 13.21 |
| code 7 at 0 / 40 uA (mV) | +12.72 / -3.17 | +13.71 / -15.10 | +14.05 / -4.11 | +15.83 / -8.31 | +12.86 / -2.51 | +13.21 / -2.48 |

All six hold (at most 18 mV). regload was run at the six crossings after the string was halved and
before the re-centring (headroom 173.8-242.2 mV, at least 150); regload, startup and the other
benches were not run at the crossings after the re-centring.

## 2. Mismatch of the latch units

### What was run

- **Sweep** (`make mismatch` without its `make layout` step; the drawn array was already built):
  `signoff sim benches/recorded/mismatch.toml array_skew --corner tt --samples 2 -j 2 --at brk=6e-11
  --at temp=-20,25,85 --at visl=0.95,0.9857,1.0214,1.0571,1.0928,1.1285,1.1642,1.1999 --out
  build/mismatch`, then `python3 -m ridge.mismatch build/mismatch/spec/array_skew`. 48 runs (2 mismatch
  samples × 3 temperatures × 8 codes), each bisecting the balance skew of the 16 units of the drawn
  array together (±60 ps bracket, 14 halvings: 3.7 fs), noise off. 59.4 min wall, 115.7 CPU-minutes.
  **Extracted** array (capacitance only); the bench's XOR and TG loads are schematic.
- **Noise as skew** at the same corner and temperature: `signoff sim benches/recorded/mismatch.toml
  balance --corner tt -j 2 --at temp=-20 --at visl=0.95,1.1999 --out build/mismatch_noise`, the balance
  bench's sigma_n_ps (the shift of one latch's balance skew when the .noise estimate of its white node
  noise current is injected, × √2), no mismatch, one bank with the **extracted** array. 2 runs, 14.0
  min wall, 27.1 CPU-minutes.

ridge.mismatch read every run folder of the sweep as it was written; it needed no change.

### Balance-skew spread σs over the 32 units (ps), tt

| code | island | -20 C | 25 C | 85 C |
|---|---|---|---|---|
| 0 | 0.950 V | 1.340 | 1.388 | 1.473 |
| 1 | 0.986 V | 1.267 | 1.316 | 1.374 |
| 2 | 1.021 V | 1.201 | 1.235 | 1.308 |
| 3 | 1.057 V | 1.149 | 1.176 | 1.249 |
| 4 | 1.093 V | 1.091 | 1.129 | 1.188 |
| 5 | 1.129 V | 1.041 | 1.076 | 1.143 |
| 6 | 1.164 V | 0.997 | 1.038 | 1.098 |
| 7 | 1.200 V | 0.963 | 0.999 | 1.060 |
| mean skew, codes 0-7 | | -0.13 to -0.09 | -0.13 to -0.09 | -0.14 to -0.10 |
| lowest adjacent-code correlation | | 0.9991 | 0.9989 | 0.9989 |

σs falls by about 28% from code 0 to code 7 at every temperature and rises about 10% from -20 to
85 C. The two samples alone give 1.280 and 1.438 ps at code 0, -20 C. Each unit's skews move almost
in proportion over the codes: adjacent codes correlate at 0.999, codes 0 and 7 at 0.971 (-20 C); a
unit's change from code 0 to code 7 has a spread of 0.47 ps at -20 C, and 0.23 ps rms of it is not
explained by one common scale factor (these two from the same data, computed outside ridge.mismatch).

### σs against the noise, -20 C

| code | σs | σn (balance, tt, -20 C) | σs/σn | target |
|---|---|---|---|---|
| 0 | 1.340 ps | 0.657 ps | 2.04 | ≤ 13 |
| 7 | 0.963 ps | 0.595 ps | 1.62 | ≤ 13 |
| 1-6 | 0.997-1.267 ps | not run (between the two above) | at most 2.25 with code 7's σn | ≤ 13 |

`python3 -m ridge.mismatch build/mismatch/spec/array_skew --sigma-n-ps tt:-20=0.65687` prints
sigma_s_over_n_max = 2.039 (code 0's σn for every code); with code 7's σn, 2.253. The target holds
by a wide margin. The ratio is also far under the plan's expected floor of about 10 and the design
review's hand estimate of 17-20 at minimum size (design review F11); the two figures come from
different benches (the array's edge skew with mismatch, and the balance bench's injected noise
current converted to skew), and whether both convert an offset at the latch node to skew in the same
way has not been checked. The other σn figures on record are 0.92 ps at tt, 25 C and 0.467 ps at ss,
-20 C (balance, extracted, code 0; design notes, What the extraction adds, and the review table).

### Repeated on the latch at mx = 8, mc = 4 (review R10, R11)

The same sweep on the tree of commit f52dff7 (latch widened, drawn with gdstk, extracted):
`signoff sim benches/recorded/mismatch.toml array_skew --corner tt --samples 2 -j 6 --at brk=6e-11
--at temp=-20,25,85 --at visl=...` (the eight code voltages above) `--out build/mismatch`, then
`python3 -m ridge.mismatch build/mismatch/spec/array_skew`; 48 runs, about 17 minutes wall with six
at once.

| code | -20 C | 25 C | 85 C |
|---|---|---|---|
| 0 | 1.285 | 1.270 | 1.266 |
| 7 | 0.850 | 0.859 | 0.877 |
| lowest adjacent-code correlation | 0.9993 | 0.9994 | 0.9993 |

σs falls by about 34% from code 0 to code 7 at -20 C (28% at mx = 4). The noise as skew of the
reworked balance bench (review R11: the current from the evaluate edge, the reset's kT/Cd apart,
the differential mode's current) at the same latch, code 0: 0.309 ps at tt, 25 C, 0.196 ps at ss,
-20 C and 0.430 ps at ff (`make guards`' balance, signoff sim); it was not run at tt, -20 C. Against
tt, 25 C's σn, σs/σn is about 4.1 at code 0 (σs at 25 C) and 2.8 at code 7; the S-curve (ss, -20 C,
mx = 4) read σn 1.42x the balance bench's, which would bring these to about 2.9 and 2.0. Still far
under the target of 13, and still not near the plan's floor of about 10 (design notes: mismatch
sweep).

With the balance bench's reset part mended (design notes: the noise as skew was inflated), its
σn at tt, -20 C, code 0 and code 7 (`signoff sim benches/recorded/mismatch.toml balance --corner tt
-j 2 --at temp=-20 --at visl=0.95,1.1999`, tree of d710ee8, extracted, 2 runs about 13 minutes each):
0.2765 ps (evaluate 0.236, reset 0.145) and 0.2225 ps (0.208, 0.079). σs/σn at -20 C: 1.285 / 0.2765
= 4.65 at code 0 and 0.850 / 0.2225 = 3.82 at code 7. The S-curve at ss, -20 C reads the bench's
whole σn 1.15x high on its own latch, which would bring these to about 5.3 and 4.4.
