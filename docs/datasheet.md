# Ridge — datasheet

Ridge is a true random number source, a hard analog macro on IHP SG13G2 (sg13_lv and sg13_hv devices,
rhigh, cap_cmim) for an image-sensor chip that signs its frames. 128 cross-coupled NAND SR latches,
each released by one clock edge on both inputs, resolve at random where their mismatch is smaller
than their noise; their outputs are XORed to one raw bit, sampled at the end of each evaluate phase
at 2.5 MHz. The latches, their clock tree and the XOR tree run on an island supply regulated from the
analog rail and trimmed by a 3-bit code: the production trim keeps the code with the most latches
that resolve at random. A counter on the core rail counts the ones of one observed latch over 4,096
clocks for that trim.

Every figure below says where it comes from: **extracted** (the drawn ridge_array16 simulated through
its extraction), **schematic** (no drawn part in that bench), **model** (the latch-array model,
ridge/model.py, whose parameters are read from extracted units at the same corner), **logic**
(Icarus or the stock OpenROAD flow). The runs are named beside each figure; the README's results
table holds the project's own rows as well.

## Pins

| pin | kind | level | function |
|---|---|---|---|
| VDDA, VDD, VSS | supply | 3.0-3.6 V, 1.08-1.32 V, 0 | analog rail (regulator), core rail (shifters, flip-flops, buffers, counter), common ground |
| CLK | in | core | 2.5 MHz, 50% duty; high = evaluate, low = reset |
| VREF | in | 0.60 V | reference, through an internal rhigh/cap_cmim low-pass of 10-20 us |
| IBIAS | in | one sg13_hv PMOS diode drop (its Vsg at 2 uA) below VDDA | 2 uA drawn out of a diode-connected sg13_hv PMOS: the OTA's tail reference |
| TRIM[2:0] | in | core, static | island code k: VISL = 0.95 V + k x 35.7 mV; wait 100 us after a change |
| SEL[6:0] | in | core, static | latch shown at OBS: bits 3:0 inside a bank, 6:4 the bank |
| RND | out | core | raw bit: parity of the 128 latches, registered at each falling CLK edge |
| OBS | out | core | the selected latch's state, registered on the same edge |

Counter (`rtl/ridge_counter.sv`, core rail): `clk rst_n start obs count[12:0] done`. After a START
sampled on a rising edge it adds OBS on each of the next 4,096 rising edges, then raises DONE and
holds COUNT until the next START; RST_N is asynchronous, active low.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| analog rail VDDA | 3.0 V | 3.3 V | 3.6 V |
| core rail VDD | 1.08 V | 1.20 V | 1.32 V |
| temperature | -20 C | 25 C | 85 C |
| clock | | 2.5 MHz | |
| island VISL (set by TRIM) | 0.95 V (code 0) | | 1.20 V (code 7) |

Corners signed off: tt (1.20 V, 25 C, VDDA 3.3 V), ss (1.08 V, -20 C, VDDA 3.0 V, wcs passives),
ff (1.32 V, 85 C, VDDA 3.6 V, bcs passives), with fixed-seed mismatch samples where matching matters.

## Figures

| row | limit | figure | label | run |
|---|---|---|---|---|
| function_typical | 0 bit errors | 0 (both samples, codes 0 and 7) | extracted | `.ci/run` of 20170c2 |
| function_corners | 0 bit errors | 0 in all six runs | extracted | `.ci/run` of 20170c2 |
| tau | ≤ 150 ps | 138.76 ps at ss, -20 C; 88.45 ps at 85 C | extracted, one bank | `.ci/run` of 20170c2 |
| psrr | ≥ 26 dB | 37.34 dB (worst of corners, codes, loads) | extracted | `.ci/run` of 20170c2 |
| phase_margin | ≥ 45 deg | 80.65 deg | extracted | `.ci/run` of 20170c2 |
| startup_peak | ≤ 1.32 V | 1.2396 V | schematic | `.ci/run` of 20170c2 |
| startup_settle | ≤ 100 us | 78.2 us | schematic | `.ci/run` of 20170c2 |
| power | ≤ 200 uW | 138.7 uW (tt, code 7) | extracted | `.ci/run` of 20170c2 |
| entropy | ≥ 0.95 bit/bit | hmin_95 0.99246 at ff (tt 0.99296 / 0.99316, ss 0.99283 / 0.99298, ff 0.99293 / 0.99246; samples 1 / 2) | model | `.ci/run` of de8b2c3 |
| entropy_stretch | ≥ 0.99 bit/bit | 0.99246 | model | `.ci/run` of de8b2c3 |
| model_agreement | ≤ 15 % | 6.03 % (ss; tt 3.11, ff 5.01) | model against extracted | `.ci/run` of de8b2c3 |
| counter_bench | 0 failures | 0 | logic (Icarus) | `.ci/run` of de8b2c3 |
| counter_reset | 0 unknown outputs | 0 | logic (Icarus) | `.ci/run` of de8b2c3 |
| counter_setup | ≥ 0 ns | 197.49 ns (slow) | logic (stock flow, 5% derate) | `.ci/run` of de8b2c3 |
| counter_hold | ≥ 0 ns | 0.190 ns (fast) | logic (stock flow, 5% derate) | `.ci/run` of de8b2c3 |
| counter_route | 0 | 0 | logic (stock flow) | `.ci/run` of de8b2c3 |

Project rows (the design reviews' guards) are in the README's results table. One is not met:
latch_tau_floor, 165.39 ps at ss, -20 C on a fixed 0.92 V island against 150 ps (schematic; three
recorded attempts in the design notes). The open items are in `signoff/pending`.

The plots are written by `docs/plots/make_plots.py` (`make plots`; it says so in each caption, with
the run folders it read) from the run folders of the `.ci/run` of de8b2c3: the island, rejection and
loop curves of its island, psrr and loop runs at tt, ss and ff (no mismatch), tau and the dies'
entropy from its six entropy runs. The rows of the `.ci/run` of 20170c2 were read again, to the
digits shown, by the `.ci/run` of de8b2c3.

### Entropy after trim (model)

Each model die is 128 latches whose balance skews at the 8 codes and 3 temperatures are drawn as one
vector from the mean and covariance of 32 extracted units of that corner's mismatch sample. A latch
gives a one with probability Φ(-s/σn); the raw bit is the XOR of the 128. Each die is trimmed once at
25 C by the production trim search on the counts of 4,096 clocks, then 1,000,000 raw bits are drawn
at that code at -20, 25 and 85 C and estimated by SP 800-90B's most-common-value estimate; the die's
figure is its lowest over the three temperatures and hmin_95 the sixth-lowest of 100 dies. σn is the
white noise of one unit at its switching threshold (.noise: an estimate, no credit for flicker
noise, the reset's sampled noise left out, so the figure errs low). The sum Σ ln(1/|1-2p|) of the
sixth-lowest die is 25.5-52.8 at its trimmed code (14.1-40.0 at code 0) against the 3.4 that 0.95 needs, so the figure is set by the
estimator's own bound on 1,000,000 bits; the published 40 nm design this follows reads 0.994-0.996.

![entropy of the 100 dies](entropy_dies.png)

### Island and regulator

![island against code](island_code.png)

![rejection against frequency](psrr.png)

![loop gain against frequency](loop.png)

### Latch time constant against code and temperature (model characterisation)

The delay law's τ, fitted by the entropy command on 32 extracted units at each code and temperature
on a bench island at the code's voltage (no droop): it falls from code 0 to code 7 and from -20 to
85 C. The locked tau row is read on one bank at ss, code 0, with the edge's droop (138.76 ps).

![tau against code and temperature](tau_code.png)

### Drawn array

ridge_array16: 16 latch units with taps and edge dummies, 190.98 x 10.80 um, DRC clean and LVS
matched in the kit's KLayout decks (`signoff run signoff/array.toml`).

![ridge_array16](ridge_array16.png)

## Trim procedure

1. For each code 0..7: set TRIM, wait 100 us, then for each SEL 0..127 count OBS over 4,096 clocks.
2. Keep the code with the most latches whose count lies in 410..3686 (10% to 90%); on a tie, the
   lower code (`python3 -m ridge.trim FILE`).
3. The code is set once, at 25 C; the figures above hold it at -20 and 85 C.
