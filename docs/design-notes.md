# Ridge — design notes

Each design failure met on the way, with its cause and fix, and the budgets of the plan that the
first measurements moved. Figures name the bench and run that printed them, and say extracted
where the drawn array was simulated (the sections before "Drawn array" are from the schematic
first cut); "scratch" marks a run of a project deck by hand at one corner, outside `signoff`.

## Budgets measured first

### Latch size against time constant (F12)
`latch_m` bench, one latch with its real loads (T1 taps, XOR and shadow-XOR inputs, T2), island
0.92 V, 80 ps clock edges, τ from the slope of resolution delay against ln(skew) over 1-100 ps.
Cross-coupled width multiple m; at m = 1 the unit is cross NMOS 0.3/0.4 um, cross PMOS 0.45/0.13 um,
clock NMOS 0.6/0.13 um, clock PMOS minimum (0.15/0.13 um).

| m | ss, -20 C | ss, 85 C | tt, 25 C |
|---|---|---|---|
| 1 | 207 ps | 113 ps | 70 ps |
| 2 | 162 ps | 92 ps | 60 ps |
| **4 (chosen)** | **136 ps** | **80 ps** | **53 ps** |
| 8 | 119 ps | 72 ps | 48 ps |

m = 4: the gain from 4 to 8 is 17 ps at ss, -20 C for twice the clock and node charge. The plan's
schematic target of 125 ps at ss, -20 C is missed by the single latch at 0.92 V (136 ps); inside the
`tau` bench, with the regulator at code 0 (0.964 V at ss, -20 C), τ is 105 ps.

### Charge per edge, island capacitance and current (F13)
`latch_m` at m = 4, 1.2 V: 35.5 fC per latch unit on the rising edge (13.2 fC of it the clock input)
and 18.6 fC on the falling edge at tt (ss -20 C: 33.3/18.0 fC; ss 85 C: 34.7/18.6 fC). 128 units
give about 4.5 pC per rising edge before buffers and trees, so ≤ 30 mV of droop needs about 170 pF at
1.2 V. The island carried about 190 pF: 165 pF of cap_cmim in the regulator (148 pF at bcs) and
8 × 3.4 pF of MOS decoupling in the banks; since the code-7 droop at ff (Island regulator: droop over
its budget at code 7), about 264 pF: 210 pF of cap_cmim (189 pF at bcs) and 8 × 6.8 pF, and now
about 320 pF: the same cap_cmim and 8 × 13.6 pF. Island current of ridge_core on a bench supply
(scratch, tt, 1.2 V, 2.5 MHz, one mismatch sample, latch at m = 4): 22.2 uA clocked, 1.2 uA with the
clock held low, against the plan's 30-40 uA; the latch at mx = 8, mc = 4 draws 12.1-21.1 pC a cycle
in the whole macro (30-53 uA; `.ci/run` of d6c8ea9).

### Run time of the whole macro (F15)
The review estimated about 75 s a clock. Measured (scratch, tt, one mismatch sample, KLU, the
macro deck cut to 3 clocks, four runs sharing the machine): a Newton iteration takes about 40 ms,
92% of it in loading the ~6,000 PSP devices, and a clock takes 330 timepoints once the
regeneration window is paced. With reltol = 1e-4 and breakpoints every 40 ps over 4 ns a clock took
about 156 s; breakpoints every 80 ps over 2 ns and reltol = 1e-3 bring it to about 75 s, so a
40-clock run takes about 50 minutes, twice the plan's 25-minute budget a heavy run. In two whole
`.ci/run`s of the same decks on one machine, eight runs sharing the 8 cores, a clock took 79-91 s
(commit c8d8255) and 99-113 s (commit c478ef1) over tt, ss and ff: 52-76 minutes a run, the
machine's speed moving it by about 25%. The bench allows 90 minutes; the budget of the plan is
wrong by a factor of two to three, and the locked rows do not move. Without pacing the latches stay
near their metastable point and the island collapses (droop 950 mV). The CPU table of the whole CI
is in the README.

### Guard rows on bench rails voided the first whole run with them
- Seen: in the `.ci/run` of commit c8d8255, signoff refused the rows select_balance,
  neighbour_balance, shifter_flips and noise_ktc before running their benches: "the deck of bench
  balance never uses {vdd}, which this row or its corners set", and CI failed.
- Cause: those benches feed their circuit from a bench island supply (balance, noise) or set every
  rail themselves (shift), so the corner's core rail never reaches them, and a row must say so.
- Fix: each of those rows gives the reason in `signoff/ridge.toml`; the next run (commit c478ef1)
  ran them and passed.

## Latch array

### Latch time constant near 500 ps at ss, -20 C (F12)
- Seen: with every cross-coupled device at minimum length, τ was 495 ps at m = 4 and about the
  same for m = 2 to 8 (`latch_m`, schematic, ss, -20 C, island 0.92 V).
- Cause: at 0.92 V and ss cold both cross devices sit in weak inversion at the metastable point
  (74 nA at m = 4), so τ is set by VISL - Vtn - |Vtp| rather than by width; the review's estimate
  τ(m) ≈ 98 + 198/m ps assumed moderate inversion. τ also rises steeply as the island falls
  (0.92 V: 495 ps; 1.00 V: 177 ps with those sizes).
- Fix: the lv NMOS has a strong reverse short-channel effect (15 x the current at L = 0.3 um
  against 0.13 um at the same bias); the cross NMOS is now 0.4 um long and the clock NMOS twice the
  cross width. τ(m = 4) = 136 ps in `latch_m`, 105 ps in `tau` (regulator at code 0). A forward
  body bias of the PMOS well (about 112 ps by hand estimate) was not used: it needs a port.

### Bank clock buffer undersized after the latch resize
- Seen: the bank clock net's edge was 227 ps (10-90%) at tt.
- Cause: the larger clock NMOS of the resized latch loads the bank net about 2 x more.
- Fix: the bank buffer went to 1.5/3 um, then 6/12 um: 154 ps at tt.

### MOS decoupling wired drain-to-island
- Seen: the island at rest drew 34 uA at ff, 85 C (3.8 uA a bank).
- Cause: a pin-order slip (d g s b) made each decoupling device an off transistor: about 0.2 pF
  and a leakage path.
- Fix: gate on VISL, as a thick-oxide sg13_hv_nmos of 800 um2 (3.4 pF a bank, no gate leakage);
  a correctly wired lv device would still leak 1.2 uA a bank at ff, 85 C. This departs from the
  plan's "lv MOS decoupling", with the reason beside the device. The island at rest now draws
  3.4 uA at ff, 85 C.

### Partner latch shifts the balance at ss, -20 C (F4)
- Seen: `balance` (signoff sim, no mismatch) gives a shift of latch 4's balance skew between its
  XOR partner resolving 0 and 1 of 0.064 ps at ss, -20 C, against sigma_n = 0.527 ps there:
  0.122 sigma_n, over the 0.1 wanted. At tt it is 0.0195 ps (0.018 sigma_n) and at ff 0.0156 ps
  (0.011 sigma_n). The shift is symmetric (+0.033 and -0.032 ps at ss), so it is the partner's
  state, not the bisection's resolution (2 fs).
- Cause: not isolated. One candidate, not yet tested: the bench forces the partner 200 ps after
  the edge, which is inside latch 4's regeneration at ss, -20 C (tau about 136 ps in `latch_m`) and
  after it at tt (about 53 ps), so at ss the partner's swing reaches the shared XOR and taps while
  latch 4 is still deciding. The noise as skew also halves from tt to ss, which doubles the ratio.
- Fix: none yet; the row neighbour_balance stands in signoff/pending with its figure.

### ngspice traps met in the latch benches
- `.param` names `sgn` and `ln` are built-in functions: `sgn` silently gave 0 V of drain bias and
  `ln` a formula error.
- `meas ... find at=` exactly at the stop time fails and keeps the old value; it voided a 15-minute
  bisection.
- `vector(1)` is a scalar and can't be indexed; a control variable named `par` collided with a
  node name.

### White-noise fit of the NAND
- Fitting the white level at 1 and 10 GHz overstated it by about 8%, since the input-referred noise
  rises above about 5 GHz; the fit now uses 100 MHz and 1 GHz.

### The noise as skew was inflated, and its guard could not fail (review R11)
- Seen: the balance bench injected the noise-equivalent current from t = 0, so during reset it set
  a static Q-QB offset through the clock PMOS; its current was sized on one latch with Q tied to QB;
  noise_ktc reduced to sqrt(B R0 / 4kT) (fp and C cancelled), so no capacitance could fail it.
- Cause: tying Q to QB shorts the Q-QB coupling, about 2/3 of the differential mode's capacitance
  (Cd 6.3-8.3 fF against C_A/4 = 2.5-2.9 fF at mx = 4): the joined node's current overstates the
  regenerating mode's noise 1.66-1.80x in sigma.
- Fix (benches/noise.sp, benches/balance.sp): the noise bench reads the differential mode (Q and QB
  held together at DC only by 1 GH): Cd from the port's admittance, the port's white noise Bd and
  the noise integral of |Zd|^2; in_d_na, the per-node current that the mode sizes, is the project's
  noise (balance, the macro's sources). noise_ktc = that noise as an initial Q-QB offset over
  sqrt(gamma_d kT/Cd): 1.011 / 1.001 / 1.050 at tt / ss / ff (mx = 8, mc = 4; signoff sim noise);
  scratch copies with kT/C taken on the joined node read 0.60-0.61 and with the joined node's
  noise 1.71-1.87: both fail. It cannot see a capacitance missing from the bench circuit itself
  (both sides move), the noise density (it cancels), or a source that does not carry the corner's
  value (the macro's single 171 nA, tt's in_d_na, is 2.4x ss's 71.6 nA). The balance bench steps
  the current on at the SN edge (evaluate part) and adds the reset's kT/Cd (Cd of the extracted
  latch in reset), weighted by the decision's sensitivity to a charge pulse at the release (peak of
  a scan over the SN edge), in quadrature. ss, -20 C, mx = 4: 0.201 (evaluate) and 0.130 (reset)
  give sigma_n_ps 0.240 ps, against 0.467 ps before; tt, mx = 8, mc = 4: 0.287 and 0.114 give
  0.309 ps (signoff sim balance through benches/recorded/guards.toml).
- Check (benches/recorded/scurve.sp, recorded; ss, -20 C, schematic latch at mx = 4): one decision
  a transient from the DC point in reset (back to back with a 2.2 ns reset, 81% of decisions
  alternated: the reset did not restore the clock NMOS's drain nodes), seeded trrandom from the
  noise bench's densities, five skews from -0.49 to +0.49 ps around the balance point, 200
  decisions each, a maximum-likelihood probit (ridge/probit.py): sigma 0.341 +- 0.018 ps with the
  reset's noise and 0.211 +- 0.011 ps without it (residuals within 1.53, chi2 p 0.71 and 0.079;
  repeat fraction at balance 0.50). The evaluate part agrees with balance's 0.201 ps; the whole is
  1.42x balance's 0.240 ps, all in the reset part (0.268 against 0.130 ps): the reset node's own
  excess noise factor (1.89 in the noise bench's reset copy, taken as 1 by balance: 1.29x in
  charge) and the single-pulse weight (1.59x) are both low.
- Fix of the reset part (benches/balance.sp): the reset devices' white noise is a current at the
  Q-QB port while the clock PMOS hold the nodes and turn off; its effect on the decision is the
  integral of the decision's impulse sensitivity h(t) (skew per unit of charge at t, from a scan of
  20 small charge pulses from 300 ps before to 350 ps after the SN edge) against it:
  sigma_n_reset^2 = (Br/2) * integral of h^2 dt up to t0 + tedge/2, Br the port's one-sided white
  density from .noise of the latch in the array in reset (ngspice's .noise is one-sided: a 1 kOhm
  resistor's reads 4kT/R, scratch check), so the excess noise (gamma_reset 1.89-1.90) is inside
  it; before the first pulse h(first)^2 tau/2 with tau = Cd/gr of the port, which the scan's own
  decay matches (236.5 against 239.0 ps at ss). The old single-pulse weight is printed beside it
  (sigma_n_reset_pulse_ps). The evaluate part stays the static current from the SN edge; the same
  integral of the evaluate density is printed as a cross-check (sigma_n_eval_h_ps) only where the
  scan ends at least 100 ps before the read time (at tt and ff the read time, about 340 ps after
  the edge, falls inside the scan: there the tail's 39 ps decay is not the regeneration's).
- Check, repeated at mx = 8, mc = 4 (make scurve at ss, -20 C; schematic latch; about 11 minutes a
  run): probit sigma 0.290 +- 0.015 ps with the reset's noise (chi2 1.19 on 3, p 0.755) and
  0.214 +- 0.011 ps without it (p 0.221): reset part sqrt(0.290^2 - 0.214^2) = 0.195 +- 0.025 ps.
  The bench's methods on the S-curve's own latch: reset part 0.214 ps (new integral, 1.10x;
  the old weight 0.144 ps, 0.74x), evaluate part 0.257 ps by the static current (1.20x the
  S-curve) and 0.206 ps by the integral (0.96x), the whole as the balance bench computes it 0.334
  ps (1.15x). The mx = 4 record's "single pulse 1.59x low" was mostly a change of circuit (the
  S-curve's latch has 1 kOhm clock inputs, the balance bench's extracted latch 100 Ohm: h peaks at
  0.241 against 0.176 ps/mV); on the same latch the old weight is 1.35x low, about sqrt(gamma).
- Balance bench on the tree of this change (make guards' balance, extracted, code 0): see the
  review table and README for sigma_n at tt / ss / ff; the reset part is 1.40-1.51x the old weight's.
  Left open (signoff/pending, sigma_n_method): the static evaluate part reads 1.20x the S-curve at
  ss (optimistic for entropy), and no S-curve has been run at tt or ff.

### Tau read on its plateau, and the attempts on the extracted array (review R9, R10)
- Seen: the tau bench fitted 1-10 ps with skews referred to zero (164.6 ps at ss, -20 C), and
  latch_m fitted 1-100 ps (135.8 ps at 0.92 V, shown met): neither is the small-signal slope.
- Fix, the reading: the test unit's balance skew s0 by bisection (noise off on it), the delays at
  s0 + 0.01, 0.02, 0.05, 0.1, 0.2 and 0.3 ps, the five local slopes, and tau only where they agree
  within 3% (both decks). The tau bench is one bank (review R12): the extracted array in its bank's
  schematic buffer and trees, on a bench island at 0.95 V through 1 kOhm (about 33 ns against the
  3 ns regeneration) with one eighth of the regulator's cap_cmim and the bank's MOS decoupling, so
  that the edge's droop is the whole island's; 6.8-8.1 CPU-minutes a run.
- Seen on the way: local slopes scattered 4-6% (latch_m 181.8-189.2 ps; tau bench 136.4-144.9 ps),
  a fit with s0 free left 1.1 ps of residual. Cause: Newton's tolerance: 0.01 ps of skew leaves
  about 0.1 mV of imbalance, near reltol = 1e-4 of the 0.9 V nodes. Denser breakpoints only halved
  it. Fix: `.options reltol=1e-6` in both decks (spreads 0.09-1.04%, about 25% more CPU).
- Seen: with a fixed 200 nA noise current into each neighbour's Q, the tau bench's slopes fell
  172.6 to 163.6 ps (5.5%): neighbours with small currents resolved during the test latch's
  regeneration and pulled the island down 6 mV more inside its window. Fix: neighbours driven by
  5 uA to VSS (never through the island), the test edge 1.5 ns after the bank edge, so that the test
  latch regenerates on the island at its lowest, level point (the conservative reading).
- Attempts (tau bench, extracted, ss; charge per unit at 1.2 V from latch_m; signoff sim):

  | attempt | sizes | array | tau -20 / 85 C | droop | rise / fall / clock charge |
  |---|---|---|---|---|---|
  | before | mx = mc = 4 (cross N 1.2, P 1.8, clock N 2.4 um) | 191.78 x 9.0 um | 171.00 / 102.61 ps | 10.8 / 11.3 mV | 33.4 / 18.0 / 12.7 fC |
  | A1 | mx = mc = 8 | 191.78 x 13.2 um (+47%) | 141.72 / 87.89 ps | 16.7 / 17.6 mV | 57.1 / 26.1 / 25.0 fC |
  | A2 | A1 with the bank decoupling x3 (bench only) | as A1 | 136.75 ps / not run | 12.5 mV | as A1 |
  | A3, kept | mx = 8, mc = 4 (clock N 2.4 um) | 191.78 x 10.8 um (+20%) | 140.87 / 89.33 ps | 14.1 / 15.0 mV | 45.2 / 20.5 / 12.8 fC |

  A3 meets the row with 6.1% margin, not the 10% aimed at. The clock NMOS at twice the cross width
  (A1) is 0.6% slower in the bank than at once (A3) though 1.5% faster on a fixed island: its
  doubled clock charge costs 2.6 mV of droop and slows the bank clock edge (503 against 319 ps).
  Tripling the bank decoupling took 3.5-4.2 mV off the droop and 2.2-3.5% off tau; 135 ps would
  need about twice the island's capacitance. Not levers (schematic, one latch, ss, -20 C, 0.94 V):
  cross NMOS L 0.3-0.6 um, cross PMOS L 0.2-0.3 um, PMOS alone twice as wide (all slower); cross
  width m = 12 or 16 gains 6-11% over m = 8 before its charge's droop. The PMOS well bias of the
  review (about 25%) was not built. latch_tau_floor, on its fixed 0.92 V (30 mV under code 0),
  reads 165.39 ps at -20 C: not met (signoff/pending); the bank's own droop is 14.1 mV.
- Tau against island voltage (latch_m, one latch with its loads, mx = 8, mc = 4, fixed island, ss;
  spreads 0.19-1.69%): 

  | VISL (V) | 0.92 | 0.95 | 1.00 | 1.05 | 1.10 | 1.20 |
  |---|---|---|---|---|---|---|
  | -20 C (ps) | 165.39 | 130.60 | 94.74 | 72.59 | 57.79 | 40.25 |
  | 85 C (ps) | 96.68 | 85.31 | 70.38 | 59.44 | 51.13 | 40.44 |

  Near code 0 at -20 C tau falls about 11 ps for each 10 mV (about 8%), as the review found.

### The eight-bank tau run kept the deck's defaults
- Seen: the first whole run of make tau8 (about 52 CPU-minutes) found no plateau: local slopes from
  14 to 116 ps, and ngspice's "&t0n: no such variable" before its second part.
- Cause: the first part measures the bank clock edge and the island into vectors of its own plot,
  and the deck destroyed that plot before the alterparam lines read them, so the second part ran at
  the deck's default edge time and island, and the test skews missed the unit's balance point.
- Fix: the alterations come before the plot is destroyed (checked on a three-line deck first).
- Run (make tau8's recipe by hand on the tree of d710ee8: signoff sim benches/recorded/tau8.toml
  tau8 --corner ss --at temp=-20 --at s0=0.20209p, s0 from signoff sim tau at ss, -20 C on the same
  tree; about 50 CPU-minutes): island 0.9615 V before the first edge, 0.9583 V before the test edge
  (the sixth), 13.4 mV of droop after it. Referred to s0 the local slopes still run from 19 to 117
  ps (no plateau, no tau_ps printed): on the regulator the unit's balance point is not the one-bank
  bench's. Fit with the balance point free (ridge/tau_fit.py, now in make tau8): balance point
  s0 - 0.078 ps, tau 125.37 ps over 0.088-0.378 ps above it, local slopes 123.1-126.1 ps (spread
  2.39%), residuals within 0.18 ps. The one-bank tau bench reads 138.76 ps on its 0.938 V at the test
  edge: its bench supply (0.95 V through 1 kOhm) sits about 20 mV under the regulated island at ss,
  code 0, so it is the conservative reading of the row.

## Drawn array

### Systematic skew of the drawn array: QB's route kicked by the tail nodes
- Seen: the first drawing of ridge_array16 gave each unit a systematic balance skew of 0.38 ps at
  tt (`array_skew` on the extracted array, no mismatch, no noise; 0.0003 ps on the schematic).
- Cause: QB's Metal2 track ran just below the gate-contact row, next to the tops of the contact
  columns of the clock-NMOS tail nodes (na, nb), which fall on the clock edge and couple into QB
  only; Q's track above the contacts saw no such neighbour.
- Fix: the channel between the NMOS and PMOS rows is 0.5 um taller (LIFT in
  `layout/ridge_array16.py`), which moves both tracks away: 0.16 ps at tt (0.11 ps with 0.8 um, for
  0.24 fF more on each latch node instead of 0.15 fF). `signoff run signoff/array.toml`: 0.160 /
  0.175 / 0.162 ps at tt / ss / ff, against at most 0.5 ps (the noise as skew is about 0.5 ps at
  ss, -20 C).

### What the extraction adds
- 153.6 fF of wiring over the array (signoff's pex figure), about 9.6 fF a unit. The balance guards moved with it (`signoff sim balance`, extracted):
  neighbour_shift_sigma at ss, -20 C fell from 0.122 (schematic) to 0.079, now within the 0.1 wanted;
  σn as skew at ss is 0.467 ps (0.527 on the schematic).

## Island regulator

### Trim mux switches wired with swapped pins
- Seen: the feedback node floated at 1.17 V and VISL sat at 0.08 V (schematic, tt, first cut).
- Cause: the hv NMOS switches of ridge_divider were written with their pins in the order
  (d, s, g) instead of the kit's (d, g, s).
- Fix: pins reordered; the tap reads 0.6316 V at VISL = 1.00 V, as designed.

### Bias detector fooled by the rail ramp (IBIAS late)
- Seen: with VDDA ramping and IBIAS absent, VISL crept to 0.22 V by 12 us and kept rising.
- Cause: during the ramp the bias diode's gate lags the rail; the detector's copy device and its
  junction and overlap capacitance pulled the detector node to about 0.66 x VDDA, so it read "bias
  present", the Gm-gate pull-down stayed off and the ramp-induced tail current drove the Gm gate
  to 0.79 V.
- Fix: a 0.22 pF cap_cmim from VDDA to the detector output (it starts in the no-bias state), a
  0.22 pF cap_cmim from the detector node to VSS, and a longer latch pull-down (2 x 40 um) that
  sinks 0.8-2.0 uA against 7.7 uA from the detector copy. VISL now stays at 0.2 mV until the bias
  arrives, then settles in 2.2 us at tt.

### Reference low-pass too slow at ss
- Seen: the VREF-late case took 89.8 us to settle at ss (-20 C, rhigh and cap_cmim wcs).
- Cause: 15 us typical becomes 20.6 us at wcs, plus about 11% from rhigh's temperature coefficient
  at -20 C; 2% settling needs about 4 time constants plus the loop's own.
- Fix: 2 MOhm x 6.5 pF = 13 us typical (8.8-17.9 us over bcs/wcs): 78.6 us at ss. The product of
  rhigh and cap_cmim spreads about 2:1 over their corners, so the plan's 10-20 us window can't hold
  at both ends; the low end is 8.8 us at bcs.

### Bench faults in the first loop and psrr decks
- ngspice's `if $case = 0l` compares as numbers, so "0l" equalled "0h" and the light load end was
  never run; seen from a "light" island current of 67 uA. Fixed with numeric case indices.
- A worst-value accumulator created after the first analysis landed in that analysis's plot rather
  than `const`; fixed by creating it before the first analysis.
- The VREF-late case ended before the filter had settled, so its final value was 17 mV low; that
  case now runs 200 us.
- The loop bench took 20 min at tt because it re-parsed the netlist for every case; it now changes
  the bench switches with `alter` on one netlist and uses KLU: 5.7 min at tt.

### The island did not hold its code (R1, R2)
- Seen: load regulation of 1.0-1.5 mV/uA (`regload`): at code 0, ss, 40 uA of load put the island
  35 mV low, two thirds of a code step; the OTA pole stood at 4.76 x UGB at ff, code 0, heavy end
  (`loop`), against >= 5 wanted; and the OTA's input pair and mirror were small devices sized for
  gain, not for matching (the review's R2 asks for sigma of VISL <= 10 mV).
- Cause: the loop's transconductance was held low for the phase margin (F14), so the OTA's output
  had to swing about 0.4 V over the load range with 22-27 dB of gain; the OTA's currents were too
  low for its output pole to stay 5 x above the heavy end's UGB at ff; the devices were sized for
  gain (long), not for matching.
- Fix (ridge_regulator, ridge_ota): pass device 40 units (K = 40, 80/0.5 um in 40 fingers), Gm
  source resistor 33 kOhm (was 100 kOhm), so the loop's transconductance at the heavy end is 3.2 x
  the first cut's at tt; OTA tail 8 uA (4:1 copy of the bias); input pair 28/0.7 um in 4 fingers
  (19.6 um2 each) and mirror 5/4 um (20 um2), both sized for matching; PMOS cascodes with their
  gates on VSS keep the pair's drain and Miller capacitance off the output; the gain is set by an
  explicit rhigh load (123 kOhm) to a replica of the Gm stage, so that at zero input the output rests
  at the Gm gate's mid-range voltage and the finite gain spends its error evenly on both sides of
  the code.
- Result (schematic regulator; `signoff sim signoff/ridge.toml island`, no mismatch):
  island_error 12.7 / 10.2 / 15.6 mV at tt / ss / ff (<= 18 mV, half a code step); the four
  signed errors at ff are +12.1 and -12.9 mV (code 0 at 0 and 40 uA) and +15.6 and -15.1 mV
  (code 7). Over 30 mismatch samples at tt the island's sigma is 5.08 mV at code 0 and 6.56 mV at
  code 7 (<= 10 mV); single samples sit up to 30 mV from their code, which the production trim
  absorbs because it picks the code by the latches' ones-fractions, not by voltage.
  `signoff sim signoff/ridge.toml loop` with the extracted array as the light load: pole ratio
  7.67 / 6.19 / 10.24 at tt / ss / ff (worst of codes 0 and 7, both load ends; >= 5), phase
  margin 71.8 / 69.1 / 75.1 deg, OTA gain 18.0-27.8 dB.
- The loop bench carries a copy of ridge_regulator with the Tian probe inserted (the probe needs a
  series source that the IP may not contain); it prints replica_dv_mv, the difference between the
  copy's and the IP's island voltage at the operating point, as a guard (below 5e-10 mV at every
  corner in the runs above). A change to ridge_regulator must be made in the copy too.

### Transient cross-checks of the loop and the rejection (review F3, F5)
- Built: benches/xcheck.sp, the regulator alone with the clocked core stood in for by its charge
  per cycle as the whole-macro runs measured it (11.7-20.2 pC; 56% of it on the rising edge, the
  plan's split, not measured) and 109 pF of bank decoupling: the island's clock-start step sampled
  before each rising edge, a small load step on a 1 ns grid, the rejection of a 100 kHz VDDA sine
  while clocked (the difference of a run with the sine and one without, 100 and 50 mV) against
  the .ac rejection with an average-load resistor, and the divider tap's transfer with and without
  its feed-forward cap. Rows clock_start_margin, load_step_margin, psrr_clocked_agree,
  psrr_clocked, island_error_clocked, tap_flat.
- Seen: at the project's reltol of 1e-4 the pre-edge samples scattered by 0.45 mV, which read as a
  49-57% overshoot (a two-pole loop of 20-25 deg). Cause: the solver's tolerance, not the loop.
  Fix: reltol 1e-5 in this deck; then no ringing is resolved at any corner or code (overshoot
  0.002-0.17% of a 4.4-17.7 mV sag, settled within one clock), so both step rows print the bound of
  critical damping, 76.3 deg, beside the .ac margin of the same operating point (82-87 deg).
- Seen: the divider's comment said the feed-forward cap cancels the tap pole; it puts its zero
  (2.7 MHz) well below that pole (13-30 MHz), and the tap leads at the loop's UGB. Comment
  corrected. In the `.ci/run` of 20170c2 (schematic) the tap leads 2.9-7.8 deg over the corners
  and codes 0 and 7, and without the cap it would lag up to 9.7 deg (ss, code 0).
- Seen: the clocked core's average current at ff, code 7 is 49.6 uA, past the 0-40 uA over which
  island_error is judged; there the island stood 20.3 mV under its code (18 mV allowed). Fixed
  with the divider's re-centring (design notes: island error over its limit at the fast, hot,
  low-VDDA crossing): 16.07 mV at ff (signoff sim xcheck), now the project row island_error_clocked.
  The `.ci/run` of d6c8ea9 then measured up to 21.1 pC a cycle (52 uA at ff, code 7); with the
  stand-in raised to it, 16.99 mV (signoff sim xcheck, and the same in the `.ci/run` of 20170c2):
  met with 1 mV to spare.
- Rejection while clocked agrees with .ac to 0.04 dB at every corner and code (37.7-42.1 dB; the
  50 and 100 mV sines agree to 0.04 dB, so the difference is linear).

### Droop over its budget at code 7 (review R13)
- Seen: the review's copy of the macro at code 7, ff: 33.8-36.6 mV on each rising edge against the
  30 mV budget of island_droop (island about 192 pF).
- Attempt 1: cap_cmim 11 to 14 plates (210 pF typical, 189 pF at bcs) and the banks' MOS
  decoupling m = 40 to 80 (6.8 pF a bank): island about 264 pF. With the latch since widened
  (mx = 8, mc = 4: 35% more charge on a rising edge, tau attempts), signoff sim macro at ff (tree of
  this change, extracted, 20 us pre-roll, reset spacing 0.43 ns): sample 1 (code 0) 24.5 mV, sample
  2 (code 7) 33.1 mV: still over; both 0 bit and 0 observe errors. At ss, sample 1 (code 0) 16.9 mV,
  and 22.9 mV at code 7 on a 10-clock copy. Loop (phase margin 76.3-79.0 deg, worst of each corner), psrr (37.1-38.0 dB),
  startup (peak 1.2487-1.2548 V, settle 33.2-79.2 us) and island (10.2-15.6 mV) rows held (signoff
  sim, schematic regulator).
- Attempt 2: decoupling m = 160 (13.6 pF a bank, island about 320 pF; by hand about 27 mV at ff,
  code 7). The startup bench (its stand-in for the banks raised to 109 pF) then failed
  startup_settle at ss: after a 7 -> 0 step with the clock stopped only the divider's current
  discharges the island, and case 5 (VDD lost) was still moving at the end of its 100 us (92 us
  outside the band; case 8: 88 us; tt 64 us, ff 39.6 us). Reverted to m = 80; the droop at m = 160
  was not run.
- In the `.ci/run` of db2c93a (the 0.2 ns reset spacing): 33.1 mV at ff, code 7, the same to
  0.01 mV; 27.0 mV at tt and 22.9 mV at ss, code 7; 16.9-24.5 mV at code 0.
- Attempt 3 (kept): the divider's string halved to 400 kOhm (each segment two devices in parallel,
  3.0 uA at 1.2 V; the feed-forward cap doubled to keep its 59 ns) so that the island's clock-stopped
  7 -> 0 step discharges twice as fast, and the banks' decoupling m = 160 (13.6 pF a bank, island
  about 320 pF; the startup bench's stand-in for the banks 109 pF). signoff sim on the tree of this
  change: startup at ss settles case 5 in 45.6 us and case 8 in 44 us (92 and 88 us at m = 160 with
  the 800 kOhm string); startup_settle at ss is then set by case 3 (the reference low-pass), 78.2
  us. macro at ff, extracted: 26.8 mV at code 7 (sample 2) and 20.0 mV at code 0, 0 bit and 0 observe
  errors; tau at ss 138.76 ps at -20 C and 88.45 ps at 85 C (140.87 / 89.33 before: the test edge's
  droop 12.1 mV against 14.1). Cost: 1.5 uA more from VDDA (about 5 uW at 3.3 V) and 1600 um2 more of
  hv gate a bank. In the `.ci/run` of d6c8ea9 (and the same in that of 20170c2): droop 26.96 mV at ff, code 7 (19.99 at code 0;
  tt 16.31 / 22.36, ss 14.09 / 19.31 mV at codes 0 / 7): island_droop met at every corner and both
  codes; 0 bit and 0 observe errors in all six runs; power 138.7 uW (133.3 before).
- Seen on the way: the startup bench's clocked cases stood in for the core by the first cut's
  estimate, 8 pC a cycle, while the whole-macro runs measure 11.7-20.2 pC (.ci/run of db2c93a). The
  bench now draws 20.2 pC a cycle (the largest); cases 6 and 7 settle in 0.4 and 2 us at ss.

## Top and whole-macro benches

### Metastability damped by the integrator
- Seen: a symmetric latch with 50 nA injected still read 0.467 V 190 ns into evaluate (macro,
  schematic, tt, no mismatch).
- Cause: gear steps of about 1 ns, much longer than τ, damp the growth away from the metastable
  point; an implicit step much longer than τ converges on the unstable equilibrium.
- Fix: the bench paces the integrator with breakpoints (a flat source that carries no current)
  during the regeneration window after each rising edge; the latches then resolve.

### trrandom gave zeros
- Seen: every noise source read 0 when the transient was started by `tran` inside `.control`.
- Fix: a `.tran` line and `run` in `.control`.

### Hold bench drove the island to 4.0 V
- Seen: forcing currents of 5 uA into 128 Q nodes held at VISL during reset lifted the island.
- Cause: the regulator can only source current; the forcing current had nowhere to go.
- Fix: the bench draws 0.5 uA out of the node that must fall, switched on at 60 ns.

## Integration

### Whole-macro operating point does not converge
- Seen: the DC point of ridge_top fails (gmin and source stepping fail, then "timestep too small"
  in the transient operating point) with the mismatch models, and, after the regulator's start-up
  fixes and the banks' decoupling change, without them too. The regulator alone converges in under
  a second; the core alone on a bench supply converges.
- Cause: not isolated. During gmin stepping the solver reports near-singular matrices at series-
  stack nodes of the XOR gates (both devices off in reset), at TG-tree nodes and at the divider's
  internal resistor nodes; with the island a high-impedance node fed by the pass device the two
  halves do not converge together. `.nodeset` on the regulator nodes and `rshunt = 1e12` did not
  help.
- Fix: the heavy benches (macro, power) start from initial conditions, as the plan's "heavy runs
  start from .ic" says: `.ic` on the island and on the regulator's internal nodes at the
  regulator's own operating point, `uic`, every other node from 0 V; the core charges from the
  island within tens of ns, before the first clock edge at 200 ns. With `tran 10n ... uic` the
  first step was too long and failed at the reference node; `tran 1n` starts cleanly.

### "Timestep too small" at the reset edge
- Seen: with reltol = 1e-3 all six runs of the first sign-off run of the macro bench stopped with
  "timestep too small" 2-3 ns after a falling clock edge (ss: 402 ns and 803 ns; ff: 1.60 us and
  3.60 us; tt: 2.80 us and 5.20 us), at the reference or bias input node. At ss, reltol = 1e-4 went
  through the same edges (scratch), and so did reltol = 1e-3 with breakpoints paced over the reset.
  Other cures tried at ss did not help: gmin = 1e-10, rshunt = 1e10, tighter abstol/vntol/chgtol,
  trapezoidal integration, a 2 pF pad capacitance on IBIAS and VREF, reltol = 3e-4 (several of these
  stopped within the first 6 ns instead).
- Cause: a long step across the reset of all 128 latches at once (the island, the XOR trees and the
  observe trees all switch within a few ns) leaves Newton without convergence; the node named is
  where the residual is largest, not the cause.
- Fix: the pacing source also places a breakpoint every 80 ps over the 3 ns after each falling edge.
  Not enough: in the next run ff sample 2 stopped at 2.40 us ("clk", 4 ns after a falling edge,
  just past the paced window) and ss sample 2 at 9.60 us ("ibias").
- Second fix (review R4): the pacing is placed from the island clock's edges, which follow CLK by
  1.1-1.8 ns: after each falling edge a breakpoint every 0.2 ns from 0.9 to 9.5 ns, over the
  latches' reset, the trees, the shifters and the flip-flops' D pins. Not yet judged: the 40-clock
  runs with the extracted arrays do not finish within 90 minutes (below).
- Also seen: ff sample 1 ran all 40 clocks (0 bit errors, 21 parity changes, 0 observe errors in
  39 checked cycles) and then stopped at 16.20 us, at a 41st rising edge that the run did not need
  and the pacing did not cover; ngspice's error voided the run. The run now ends at 16.15 us, 150 ns
  after the 40th falling edge.

### Initial conditions of the reworked regulator stopped the ff run at 1.9 ns
- Seen: with the OTA's new internal nodes (tail, cascode sources, replica) added to the macro's
  `.ic` at their tt values, ff sample 1 stopped at 1.93 ns with "timestep too small" at the
  reference node (signoff sim macro at ff, extracted array). A copy of that run cut to 10 ns
  stopped at the same time; the same copy with the first cut's shorter `.ic` list ran through.
- Cause: forcing the fast OTA nodes to tt values that disagree with the ff devices gives a stiff
  first few ns; leaving out either the cascode nodes or the replica nodes was enough.
- Fix: `benches/inc/reg_ic.inc` (one file for macro, power and hold) sets only the slow nodes:
  island, reference filter, Gm and pass gates, the bias detector's state; the OTA's tail, cascode
  and replica nodes settle from their own devices.

### Tau bench's operating point with the extracted banks
- Seen: with the eight banks extracted, the tau bench's DC point failed at ss at both -20 and
  85 C (gmin and source stepping fail, then "timestep too small" in the transient operating
  point); the same deck with the schematic array converged. The bench was then started from
  initial conditions (the regulator's slow nodes, `uic`): at ss, 85 C that gave 101.6 ps (the
  `.ci/run` of commit ad24ea4, island still falling 3 mV a clock from 1.039 V), but at ss, -20 C
  the run crawled from its start (200 ps in 83 s alone on a core, 201.5 ns needed before the first
  edge) and signoff stopped it at the bench's limit without a figure.
- Cause, found on scratch copies (one bank on an ideal island, ss, -20 C, 20 ns): with the KLU
  solver (which the deck asked for, and ngspice's default) the extracted array's capacitors between
  signal nodes held Newton to about 35 iterations a time point on a circuit at rest (6,503
  iterations, 50 s); the same deck with the Sparse 1.3 solver took 252 iterations (4 s), the
  schematic array with KLU 366, and the extracted array with those capacitors split into two to
  ground 248. With Sparse the whole bench's DC point converges by gmin stepping (793 iterations,
  island 0.9595 V at -20 C, 0.9613 V at 85 C). The `uic` start added a second cost: the PSP models'
  internal nodes cannot be given initial values, so the rails' step drove the hv shifters' inner
  nodes to tens of volts for the first ns, each point a 20,507-equation solve. The banks' nodes at
  their reset levels as `.ic` gave no gain (2,623 against 2,368 iterations over 300 ps).
- Fix: `.options sparse` in the tau deck, and the bench starts from its DC point (no `.ic`, no
  `uic`); what it measures is unchanged.
- Result (signoff sim, ss, extracted, the tau deck of commit 1ad5780; the same -20 C figure in that
  commit's `.ci/run`): tau_ps 164.6 ps at -20 C, over the 150 ps limit (local
  slopes 211.3, 179.8, 168.3, 161.3, 154.3, 146.0 and 92.4 ps from 0.5-1 ps to 10-50 ps; island
  0.9565 V at the test edge, droop 16.1 mV; 27 minutes) and 107.2 ps at 85 C (island 0.9545 V,
  droop 17.3 mV; 38 minutes). The row stands in signoff/pending with this figure.
- Not yet checked: the whole-macro decks keep KLU (there the extracted array cost 6% over the
  schematic, 3.7 iterations a point, so the same trouble is not seen); and whether the neighbours'
  trrandom noise is non-zero in this bench, which starts its transients inside `.control` (see
  "trrandom gave zeros").

### Latch time constant on the extracted array at ss, -20 C (R3)
- Seen: 164.6 ps on the extracted array against 135.8 ps for the schematic latch with its loads on
  a 0.92 V island (latch_m, the F12 floor row).
- What the figures point to (extraction read, no attempt yet): each of Q and QB of a unit carries
  about 1.7 fF of wiring to the rails, 0.71 fF between Q and QB (which counts twice in the
  differential mode) and 0.17 fF to its own tap output, none of which latch_m carries; and the bank
  clock net's edge measures about 310 ps, longer than tau, so at small skews part of the decision is
  taken while the clock devices are still turning on. The levers in order: the Q/QB route spacing
  and length in the drawn array, a sharper bank clock edge, then the architecture's latch levers
  (width multiple, PMOS length, well bias). Each attempt is to be drawn, extracted and run on this
  bench; none is recorded yet.

### Parity bench stopped at the clock edges
- Seen: the forced-pattern parity bench (25 clocks, bench island) stopped at tt at 3.0023 us, 2.3 ns
  after a rising edge ("timestep too small", node clk) at reltol 1e-3; at the sign-off's 1e-4 it
  did not finish in 60 minutes on a machine shared by eleven runs. At ss its DC point did not
  converge (every node NaN), as the tau and macro decks found with the extracted arrays, and from
  `uic` with the rising edges paced it stopped at 1.2025 us, 2.5 ns after a falling edge (node sel).
- Cause: with nothing to hold it, the step grew to 0.3 ns while the parity and observe trees
  switched after each edge (0.5-1.4 ns steps across the trees and the observe flip-flop at the
  falling edges), and a step that long across that switching left Newton without convergence; the
  named node does not move and is not the cause.
- Fix: breakpoints every 500 ps from 0.9 to 7.4 ns after each rising edge and from 0.9 to 9.9 ns
  after each falling edge (steps at most about 0.2 ns there), reltol 1e-3 as in the whole macro, and
  `uic` (the island is a bench source, so the core charges long before the first edge at 200 ns).
- Result (make parity's bench through signoff sim, extracted arrays, tree of commit 1ad5780):
  parity_errors 0 and inputs_toggled 24 of 24 at tt (28 minutes), ss (29 minutes) and ff (31 minutes), one run
  of each on a machine running 8-10 others.
- Seen on the way: the core's first-level observe select lines (S0/S0B, minimum inverters into the
  TGs of all eight banks) are kicked at every clock edge by the 128 latch outputs through the TGs'
  gate capacitance (S0 to -0.31 V and S0B to 0.61 V at a rising edge on a 0.95 V island, S0B to
  1.24 V at a falling edge), back within 50 mV in 3-5 ns (tt and ss scratch runs). The observe
  flip-flop samples about 0.1 ns after the falling CLK edge, before the island clock reaches the
  latches, so the observe path does not see it at 2.5 MHz; a stronger select driver would remove it.

### A 40-clock run does not finish in 90 minutes with the extracted arrays
- Seen: in the `.ci/run` of commit ad24ea4 (8 cores; six macro runs and two tau runs started
  together) none of the six 40-clock macro runs (tt, ss, ff, two samples each) finished within the
  bench's 90 minutes; signoff stopped them, so function_typical, function_corners, parity_changes,
  observe_path and island_droop had no figure on that tree. In the first cut's CI, on the
  schematic array, the same runs took 66-76 minutes.
- Measured (scratch copies of the signoff deck, ngspice `rusage`, one thread each, 1000 ns = the
  start and two clocks, tt, sample 1, on a machine running 3-8 other runs): schematic array 246 s,
  extracted array 262 s (+6%), ss extracted 255 s. So the extraction is not the cause. The time is
  device evaluation: 5,995 MOSFETs (PSP), 21,386 equations, 44 ms of matrix load an iteration
  (213 of 236 s; factor and solve 12 s), about 2,150 Newton iterations a clock. 77% of the 620
  time points a clock lay in the paced windows: a breakpoint cuts the step to a tenth of the
  interval and restarts at first order, so each of the 97 breakpoints a clock cost 4-5 points
  (17-42 ps steps where 80 and 200 ps were meant). Iterations by phase: start to the first edge
  861, a rising window 1,030, a falling window 890, the two flat halves about 170.
- Tried: no pacing at all stopped at 201.35 ns, in the first regeneration ("timestep too small",
  node vref), so the windows are needed; looser vntol and abstol (1e-5 V, 1e-10 A) saved 3%;
  trapezoidal integration 6%; a step cap set by the truncation error of a sine burst on a 1 pF
  capacitor in each window (instead of breakpoints) took 35% fewer points but 4-5 times the
  rejected steps, 10% fewer iterations in all.
- Fix: the same windows with the spacing chosen from the longest step each phase allows (about
  0.4 of the spacing): 160 ps over regeneration (steps up to ~65 ps, against tau of 50-140 ps),
  340 ps over the logic after it and 430 ps over the reset (steps up to ~0.17 ns, under the
  0.4 ns that once stopped Newton there), 48 breakpoints a clock instead of 97, and the longest
  step between the windows raised from 5 to 20 ns. Over 2,600 ns (start and six clocks, tt,
  sample 1, extracted) the iterations fell from 13,853 to 10,229 (-26%), the time points from
  3,914 to 2,370; the island differed by under 1 mV after the first clock; 1-5 of the 128 latches
  a cycle fell the other way (those nearest their balance point, where the step sets the
  outcome), and RND and OBS stayed valid levels. Copies at ss and ff, sample 2 (the two runs that
  stopped in the first cut) ran the same 2,600 ns without a stop.
- Result (signoff sim macro at ss and ff, both samples, extracted, four runs at once on a machine
  running 7-9 ngspice runs): all four 40-clock runs finished, in 56-57 minutes at ff and 61-63 at
  ss (84-94 s a clock); bit_errors 0, obs_errors 0 in 39 checked cycles each, 11-29 parity
  changes, largest droop 19.7 mV at ss and 25.5 mV at ff. The two runs that stopped in the solver
  in the first cut (ff sample 2 at 2.404 us, ss sample 2 at 9.605 us; review R4) ran through.
- In the `.ci/run` of commit 1ad5780 (eight runs at once for the whole run) the six macro runs
  took 77-85 minutes (115-126 s a clock; ss slowest), all with 0 bit errors and 0 observe errors;
  the bench's limit is raised from 90 to 105 minutes for that load.
- A slip in the same change: the power bench (code 7, island 1.2 V, the fastest latches) shared the
  new spacing, and its sample 2 stopped in the first regeneration at 201.16 ns ("timestep too
  small", node vref) in that CI run, and its deck still printed power_uw = -0 from averages over
  the stub, which the row (at most 200 uW) would have taken as met. Fixes: the power bench keeps
  the first spacing (80 / 200 / 200 ps, 5 ns between windows), with which both of its samples ran
  in the CI of commit ad24ea4, and its deck prints no figure unless the run reached the end of its
  measured window. The whole-macro deck's own prints (droop, island) have no such guard yet; a
  stopped macro run fails its function rows through ridge.macro_check, which rejects a truncated
  record. With the first spacing again, signoff sim power (tt, both samples, tree of a176231)
  gave 113.42 and 113.62 uW, island 1.210 and 1.219 V at code 7, 26-27 minutes a run.

### Island above its code at the first edges (review R13)
- Seen: in the review's replay the island stood at 1.066-1.073 V (ss) and 1.026-1.032 V (tt) at the
  first rising edge of the code-0 macro runs and settled over about four clocks; 1.375 V at ss on a
  code-7 copy. A copy of the macro deck cut to 10 us without the clock (scratch, ss, code 0, the
  circuit of commit 36847fb) showed it: the island fell to 0.873 V within 2 ns, rose to 1.073 V at
  250 ns and was still 1.018 V at 10 us.
- Cause: under `uic` every node but the regulator's slow ones starts at 0 V. The core's devices (the
  MOS decoupling's channel charge too: the PSP model's internal nodes take no initial value) draw
  their charge from the island at t = 0, the OTA's inner nodes start from 0 V and its output slews
  up, the pass device overshoots the island, and only the divider's current and the core's leakage
  pull it back (4-5 mV/us).
- Tried, scratch, on the same clock-free copy with today's circuit: (1) the DC point with the
  regulator's operating point as `.nodeset` (no `uic`): without mismatch it converged at ss, tt and
  ff (island 0.9595 V at ss, code 0; 1.2101 V at ss, code 7, flat from t = 0); on the macro deck with
  mismatch it failed at ss on both samples (gmin and source stepping; also with `.ic` in place of
  `.nodeset`), and at ff it converged to a wrong state (island 0.765 V at code 0 and 0.969 V at
  code 7 at the first edge; the code-7 run then stopped at 12.2 us, node vref). (2) A bench switch
  holding the island at its code through 1 ohm for the first 10 or 150 ns: the island still rose to
  1.073 V (ss, code 0) after the release, as the OTA had slewed meanwhile.
- Fix: the start stays as before, and the clock waits a 20 us pre-roll (`PRE_ROLL` in
  benches/gen/make_macro_inc.py, a whole number of periods; first edge at 20.2 us). Sample 2 runs at
  code 7 by switching the TRIM sources to VDD in `.control` before the run, and its island rises
  from code 0's initial value, which overshoots by only 10 mV. Clock-free copy, ss: code 0 1.0382 V
  at 0.27 us, 0.9637 V at 20 us, 0.9612 V at 40 us (DC point 0.9595 V); code 7 1.2205 V at 0.39 us,
  1.2135 V at 20 us, 1.2114 V at 40 us (DC point 1.2101 V). The 40 us took 5.3 minutes with eight
  runs at once. The deck prints the island at the first edge (`visl_rise_0`). The power bench has
  the same pre-roll and now starts at code 0's voltage too (from code 7's it overshot to 1.331 V at
  ss). The hold bench (recorded, `make guards`) keeps its start at 200 ns: open (signoff/pending).

### Code 7 stopped after a falling edge (review R13)
- Seen: with the 20 us pre-roll, signoff sim macro at ss, mismatch sample 2 (code 7, latch at
  mx = 8) stopped at 23.602 us, 2 ns after the ninth falling CLK edge ("timestep too small", node
  ibias); the review saw code-7 stops 1.0-1.2 ns after edges at ff (nodes ibias and vref). The same
  run at code 0 and both ff runs ran through with the same pacing.
- Tried: 1 pF on the IBIAS and VREF inputs (a pad's capacitance) in a 10-clock copy: it stopped at
  3.8 ns, in the start from initial conditions (node vref).
- Fix: the reset windows' breakpoints every 0.2 ns (were 0.43 ns; RESET_STEP in
  benches/gen/make_macro_inc.py): the 10-clock copy at ss ran through both samples (code 0 and 7),
  and so did all six 40-clock runs of the `.ci/run` of db2c93a (44.6-47.9 minutes each).

### The start from initial conditions stopped three runs
- Seen: in the `.ci/run` of d710ee8 (bank decoupling m = 160, the divider's string halved) the
  macro runs at ss (both samples) and tt sample 2 stopped with "timestep too small" 5.1-6.4 ns
  after the start (nodes clk, trim0, vref), while the core's nodes, all at 0 V, charge from the
  island; the other three ran to their end. Reproduced on the ss sample 1 deck: the integrator's
  steps had grown to 1.9 ns by 4.6 ns (no breakpoints before the first clock window at 20.2 us).
- Fix: breakpoints from the start, every 0.2 ns to 20 ns and every 2 ns to 200 ns, written into the
  pacing includes of macro, power and hold (benches/gen/make_macro_inc.py, START_WINDOWS). The three
  stopped decks with these breakpoints ran through the first 200 ns (scratch copies of the CI's run
  decks); the next `.ci/run` holds the whole runs.

### Hold bench misread the first edges after the start from initial conditions
- Seen: hold_ps = 1528 and setup_ns = -0.07 at ff, VDD 1.08 V (signoff sim).
- Cause: with `uic` the flip-flops' clock (the inverted CLK) rises at t = 0, so the k-th rising
  edge that the measures counted was one ahead of the sampling edge they paired it with.
- Fix: every edge measure starts after 100 ns (td); the same run then gives hold_ps = 2369.6 and
  setup_ns = 196.16.

### Hold bench's forcing currents held the island under its code
- Seen: with the hold bench pre-rolled as the macro is (20 us clock-free before the first edge),
  the island stood at 0.9289 V at the first edge at ff, code 0, VDD 1.08 V, about 30 mV under the
  macro's 0.954-0.971 V (signoff sim hold on the tree of this change; the run was stopped after
  code 0, which gave hold 3410 ps).
- Cause: the 128 currents that set the latch pattern (0.5 uA each, drawn out of the node that must
  fall) were on through reset too, when that node sits at VISL through the reset device: 64 uA of
  bench load on the island, past the regulator's 40 uA design range. A low island slows the reset
  path, so the hold margin read long (the wrong side for a hold check).
- Fix: each forcing current is on only while CLK is high (from 0.5 ns before the rising edge to
  0.5 ns before the falling one); it sets the decision and draws nothing in reset.

### Errors seen in the partial runs
- In the cycles that the stopped tt runs did complete, sample 1 showed one bit error in 6 checked
  cycles and sample 2 one observe error in 12 (ridge.macro_check on the partial records). The
  sign-off run of this commit gives the full figures (README); a cause is not yet found.
- Since: in the `.ci/run` of commit 1ad5780 (the respaced pacing) all six 40-clock runs gave 0
  bit errors and 0 observe errors over 39 checked cycles each; the partial-record errors above were
  not seen again, and their cause was not looked for further.

### Island low at code 7 while clocked
- Seen: in the `power` runs (sim power, tt, code 7, two mismatch samples) the island averaged
  1.157 V and 1.101 V over 8 clocks, against 1.21 V nominal for code 7; the power row is met
  (90.5 uW) either way.
- Cause: not yet separated between the regulator's load regulation (1.0-1.5 mV/uA, `regload`) and
  the charge drawn on each edge; the loop's gain is held low for its margin (F14).
- Fix: the regulator's rework for the island's accuracy (above: the island did not hold its code).
  In the `power` runs of the `.ci/run` of commit ad24ea4 (tt, code 7, extracted arrays, two
  samples) the island's mean is 1.210 and 1.219 V against 1.200 V nominal; power 113.4 and
  113.6 uW (was 85.7 and 90.5; the rise is not yet split between the OTA's larger currents and
  the higher island).

## Crossings and mismatch (recorded runs)

### Startup's trim step had no edge
- Seen: at the crossing fs, -20 C the startup bench's trim-step case (0 to 7 while clocked) stopped
  with "timestep too small" 1 ns before the step (make crossings).
- Cause: the TRIM bits were B-sources switching on `time < ttrim`, a step with no breakpoint,
  although the bench's comment gave them 100 ps edges.
- Fix: a PWL selector going from 0 to 1 over 100 ps at the trim time drives the bits. After it all
  eight cases pass at all six crossings (peak 1.2425-1.2640 V, settle 32.8-82.0 us), and the locked
  corners give the same figures as before (1.2546 / 1.2491 / 1.2518 V, 54.8 / 78.4 / 34.0 us).

### Island error over its limit at the fast, hot, low-VDDA crossing
- Seen: island_error 18.37 mV (limit 18) at ff, 85 C, VDD 1.08 V, VDDA 3.0 V, bcs, code 7 at
  40 uA (schematic regulator); 15.63 mV at the locked ff corner.
- Cause (scratch runs): VDDA alone moves it (18.37 / 16.72 / 15.63 mV at 3.0 / 3.3 / 3.6 V; VDD
  1.08 against 1.32 V makes no difference). The pass device runs at VDDA - VISL across it while its
  mirror diode runs at its own gate voltage, so at the lower rail the mirror gives less island
  current for the same Gm current; the OTA's output must rise 13.7 mV more at 40 uA, which the
  OTA's lowest gain (ff, hot, bcs) turns into 2-3 mV more error.
- Candidates then: re-centre the OTA's rest point by about +2 mV (by hand about 16.2 mV here but
  17.8 mV at ff), a longer or cascoded pass device and diode (keeping the pass-gate pole at least
  5x the loop's bandwidth), or more loop gain at the fast, hot end within the limit of review F14.
- Seen again after the divider's string was halved (droop attempt 3): 19.44 mV there (make
  crossings' island bench), the error running from +7.1 to +11.4 mV with no load to -4.4 to
  -19.4 mV at 40 uA over the six crossings: the set point sat near 15-20 uA, not at the middle of
  the 0-40 uA the row judges, and the string's doubled current moved it another 1 mV down.
- Fix: the divider's top segment 0.91 um longer (297.6 instead of 294.7 kOhm a device), which
  raises the island 3.5 mV at code 0 and 4.4 mV at code 7 and centres the error over the load
  range. signoff sim island on the tree of this change: 15.10 mV at that crossing, 15.83 mV at the
  worst crossing (ff with wcs, code 7, no load), 12.7-14.1 mV at the others; the row 14.42 / 15.73
  mV at tt / ff; island_sigma 4.27-4.35 and 5.12 mV at codes 0 and 7 (tt, ff).

### Mismatch sweep: sigma_s/sigma_n near 2, not near 10
- Run: `make mismatch` (48 runs, tt, 2 samples x 16 extracted units, -20 / 25 / 85 C, 8 codes;
  116 CPU-minutes) and the balance bench at tt, -20 C, codes 0 and 7 for sigma_n. Figures in
  docs/crossings.md: sigma_s 1.340 ps (code 0) to 0.963 ps (code 7) at -20 C, adjacent-code
  correlation at least 0.9989; sigma_n 0.657 ps (code 0) and 0.595 ps (code 7); sigma_s/sigma_n
  2.04 at code 0 and 1.62 at code 7 (target at most 13).
- Open: the plan expected a floor of about 10 and the review's F11 estimate was 17-20 at minimum
  size. The two figures come from different benches (the array's edge skew with mismatch; the
  injected noise current referred to skew); whether both refer a latch-node offset to skew the same
  way is not checked, and the model depends on it.
- Since (review R11; entry above: the noise as skew was inflated): sigma_n was inflated twice, by
  the joined node's current (1.7x in sigma) and by the current held on through the reset. The new
  balance bench gives 0.240 ps at ss, -20 C (mx = 4) against 0.467 ps before, and the S-curve 0.341
  ps there. Taking the S-curve's ratio to the old figure (0.73) to the tt, -20 C figures above (an
  estimate, not a run): sigma_s/sigma_n about 2.8 at code 0 and 2.2 at code 7 at mx = 4, still not
  near 10. In volts at ss (0.168-0.237 ps per mV of Q - QB at the release): sigma_s about 5.7-8 mV,
  what the kit's Avt gives the cross pair; sigma_n 1.4-2.0 mV. So both benches refer an offset to
  skew the same way, and the ratio is small because the mismatch of the cross pair (about 6-8 mV)
  is only 3-5x the node's noise, not because of a conversion error. F11's floor of 10 took kT/C of
  the gate capacitance alone at minimum size. At the chosen latch (mx = 8, mc = 4; `make mismatch`
  and `make guards`' balance repeated, docs/crossings.md): sigma_s 1.285 / 0.850 ps at codes 0 / 7
  (tt, -20 C), sigma_n 0.309 ps (tt, 25 C), ratio about 4.1 / 2.8, or 2.9 / 2.0 with the S-curve's
  factor. Still open: sigma_n at tt, -20 C and the balance bench's reset part (signoff/pending).


## The latch-array model, the counter and its flow

Figures in this part are labelled: **model** (ridge.model's dies), **extracted** (transistor runs on
the extracted ridge_array16 with schematic XOR and gate loads). Scratch runs are `signoff sim` of a
configuration holding the same benches and cells as signoff/ridge.toml, on the tree of de8b2c3 or
the step before it; the `.ci/run` of de8b2c3 ran the entropy and agreement commands whole (rows:
README).

### How the entropy command reads the units' skews
- The method (ridge/entropy.py, ridge/char.py, ridge/delay_law.py): per condition (8 codes x 3
  temperatures, 32 extracted units of one mismatch sample on a bench island at the code's voltage)
  two transients with all units in each: zero applied skew, then RN 3 ps after SN (30 ps for units
  24-31). The delay law d = t0 + tau ln(1 + xc/x) is fitted with one t0 for all units, so that each
  unit's skew read from the first transient predicts its delay in the second; each unit's skew is
  then solved from its own two delays with its own t0 (mismatch moves t0 by 3-8 ps rms). A third
  transient at codes 0 and 7 (60 nA into every unit's Q from the SN edge) gives the skew per current
  that converts the noise to skew. 11.1-14.7 CPU-minutes a run in the `.ci/run` of de8b2c3 (six
  runs; scratch runs alone took 10-11).
- Checked once against bisection (make skewcheck, tt, 25 C, both samples: the same ngspice run,
  so the same 32 units, bisected to 0.7 fs): the two readings differ by 0.049-0.086 ps rms over the
  units within 1 ps of balance (where a latch can be random; 21-25 of 32), by 0.094-0.151 ps rms
  over all units, and the skews' spread by -2% to +11% (sigma_s 1.113 against 1.002 ps at code 0,
  sample 1; 1.380 against 1.369, sample 2). The noise as skew is 0.25-0.31 ps there, so the reading
  blurs a unit's probability of a one by up to about a third of sigma_n; the model draws its latches
  from the units' mean and covariance, where that blur adds about 1% to sigma_s.
- Failures on the way, each mended:
  - a start from 0 V with only the island charged (to skip the operating point) moved the units'
    delays by up to 0.56 ns and turned some units' directions: the latches' inner stack nodes
    charge through a device near cut-off and had not settled by the edge. Every transient starts
    from the operating point in reset again, as the array's own bench and make mismatch do;
  - the operating point did not converge on some mismatch samples at ss, -20 C (dynamic gmin,
    true gmin and source stepping failed, and ngspice's transient fall-back took 30-40 s each):
    inside each XOR load a node between two off NMOS floats. 1e12 ohm from every node to ground
    (rshunt: 1 pA at 1 V, noise far below the latch's) and the order of the elements (sources, then
    each array, then its loads) made it converge in about 3 s on every run since. The bank's own
    trees (ridge_bank_trees) as the loads did not converge with mismatch at all, so the command
    loads each tap as the array's own bench does (one XOR input, one gate);
  - without large skews at every code the fit ran xc to its bound at codes 1-6 (the plain
    logarithm) while codes 0 and 7 read 21-39 ps: units 24-31 now take 30 ps at every code;
  - with one t0 for all units the skews near balance were 0.082-0.110 ps rms from bisection; each
    unit's own t0 brought that to 0.049-0.086 ps.

### The bank's tree loads move a unit by femtoseconds
- Run: the bank_balance bench (benches/bank_balance.sp: the extracted array in its bank's own
  parity, shadow and observe trees, no mismatch), now a recorded guard (make guards,
  benches/recorded/guards.toml): signoff sim benches/recorded/guards.toml bank_balance at tt, ss, ff on the tree of de8b2c3
  (about 1.2 CPU-minutes a corner): max |skew| 0.1169 / 0.1267 / 0.1169 ps, spread 0 / 1.2 / 0.6 fs (against 0.5 ps; the array alone reads 0.1169 ps at tt).
- A slip in the bank (unit 6's shadow XOR input wired to unit 7's tap, `xs1_3 BX7 BX7`) moved
  units 6 and 7 by 8.5-48.8 fs; a harsher one (an XOR output onto BX7) by 85 fs: T1 stands between
  the latch node and every tree load, so no load slip behind it can be caught at 0.5 ps, and none
  moves a model figure. The planted circuit fault that moves the model is therefore on the latch
  node: one unit's QB-side tap T1 drawn at twice its widths (tests/faults/array_qb_tap_wide.patch,
  in signoff/array.toml): array_skew 1.367 / 1.238 / 1.543 ps at tt / ss / ff (unit 11 alone; the
  other units 0.116-0.127 ps), against 0.5 ps. A first try widened only that T1's NMOS (its
  channel without the dog-bone): -0.542 ps at tt but -0.492 ps at ss, under the bar, so not
  caught at every corner; the patch widens the whole T1.

### The planted tap fault moves the model
- With mismatch the patched drawing's extraction draws every unit's mismatch anew (the devices
  come in another order), so a sample's units are not the same ones: the entropy command on the
  patched copy at tt read sigma_s 1.160 / 1.263 ps at code 0, 25 C (clean: 1.153 / 1.339) and
  hmin_95 0.99296 / 0.99295 (clean 0.99304 / 0.99311), which cannot be told from a new draw.
  Without mismatch (`--samples 0`, every unit alike but the one with the wide tap, in each of the
  two arrays) the move is the fault's alone, and the model's inputs move with it (signoff sim of the
  entropy command at tt, --samples 0, clean tree and patched copy, 8.2 CPU-minutes each): sigma_s
  0 -> 0.385 ps at code 0 and 0.0000 -> 0.307 ps at code 7 (25 C), mean skew 0.067 -> 0.023 ps at
  code 0; the 100 dies' trims move from code 0 on every die (all units alike: every code ties, the
  lower is kept) to codes 3-6; hmin_95 0.99277 -> 0.99277 (the estimator's bound in both).
- In those two runs the noise as skew read 0.218 ps (clean) and 0.307 ps (patched) at code 0: the
  skew per current is read from units 0.07 ps (clean) and 0.12 ps (patched) from balance, where the
  delay law's inversion of a small shift is least sure. With mismatch the median over the units
  within 1 ps of balance reads 0.274-0.310 ps at tt, 25 C, beside the balance bench's bisected
  evaluate part of 0.286 ps (make guards on the tree of d710ee8).

### Trim picks the middle codes
- The review of the corners-and-array step expected the trim to pick code 7 on nearly every die
  (sigma_s falls 28% from code 0 to 7, the noise 9%). The entropy command reads the noise as skew
  rising from code 0 to code 4 and falling to code 7 (tt, 25 C: 0.306 / 0.324 / 0.258 ps at codes
  0 / 4 / 7, sample 1) while sigma_s falls (1.113 / 0.893 / 0.792 ps), so sigma_s/sigma_n is lowest
  near code 4 (3.64 / 2.75 / 3.07), and the 100 model dies' trims spread: codes 0-6 at tt (most at
  2-5), 2-7 at ss (most at 3-6), 0-7 at ff (most at 2-6) (`.ci/run` of de8b2c3). The function rows
  run codes 0 and 7, the two ends.

### The units' trim gain above the model's
- F2 asks the model to reproduce the units' trim gain (latches won by the best code over code 0)
  within 2 latches of 128. The units' figure is one draw of 32 latches, scaled by 4; the entropy
  command prints the model's spread over dies of 32 latches beside it. In the six runs of the
  `.ci/run` of de8b2c3 the units' gain is 8-28 and the model's 5.4-16.3, the units above in every
  run by 0.45-2.08 of that spread. The lowest adjacent-code correlation is reproduced within 0.0001
  in every run (0.99833-0.99952 for the units). The cause
  is not found (open: signoff/pending f2_trim_gain); the test on a synthetic set of 400 units holds
  the gain within 2 latches (tests/test_model.py).

### Counter and its flow
- The counter (rtl/ridge_counter.sv) through the stock flow (flow/, ihp-sg13g2, slow and fast
  corners with a 5% derate): setup slack 197.49 ns (slow), hold slack 0.190 ns (fast, the done
  register's own path), 0 route violations; 152 cells before filling. Hold has little room beyond
  the flow's HOLD_SLACK_MARGIN of 0.1 ns. OBS is constrained as an input half a period after the
  rising edge (the macro launches it on the falling edge).
