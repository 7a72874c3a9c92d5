Ridge macro: 40 clocks at 2.5 MHz, island code 0, seeded per-cycle latch noise
* Whole macro on transistors (regulator, 128-latch core, shifters, flip-flops) from initial
* conditions with CLK low. Each cycle: a new noise value into every latch, a new observe address, one evaluate
* and one falling edge that registers RND and OBS. The parity arithmetic is done afterwards by
* ridge.macro_check on the file written here (macro_waves.txt): bit_errors, toggles, obs_errors,
* seconds_per_clock. This deck prints the island voltage at the rising edges and its droop.

* circuit files, leaf first
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice
.include circuit/ridge_array16.spice
.include circuit/ridge_bank.spice
.include circuit/ridge_core.spice
.include circuit/ridge_ota.spice
.include circuit/ridge_divider.spice
.include circuit/ridge_hvshift.spice
.include circuit/ridge_regulator.spice
.include circuit/ridge_lshift.spice
.include circuit/ridge_top.spice

* --- rails and references (the island starts at its DC point: no settling run)
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
vvref vref_s 0 0.6
rvref vref_s vref 10k          ; source impedance of the off-chip reference
iibias ibias 0 2u              ; the bench draws 2 uA out of the IBIAS diode

* --- clock: 2.5 MHz, 50% duty, CLK high = evaluate, 100 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 200n 100p 100p 199.9n 400n)
rclk clk_s clk 50

* --- island code 0: static TRIM levels through 1 kohm
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 1k

* --- observe select: one address per cycle, changed 100 ns into each reset half (200 ps edges,
* 1 kohm source); the sequence reaches all 8 banks and all 16 latches of a bank, so every
* branch of both TG trees is taken
vsel0 sel0_s 0 pwl(0 0 500n 0 500.2n {vdd} 900n {vdd} 900.2n 0 1300n 0 1300.2n {vdd} 1700n {vdd} 1700.2n 0
+ 2100n 0 2100.2n {vdd} 2500n {vdd} 2500.2n 0 2900n 0 2900.2n {vdd} 3300n {vdd} 3300.2n 0 3700n 0 3700.2n {vdd}
+ 4100n {vdd} 4100.2n 0 4500n 0 4500.2n {vdd} 4900n {vdd} 4900.2n 0 5300n 0 5300.2n {vdd} 5700n {vdd} 5700.2n 0
+ 6100n 0 6100.2n {vdd} 6500n {vdd} 6500.2n 0 6900n 0 6900.2n {vdd} 7300n {vdd} 7300.2n 0 7700n 0 7700.2n {vdd}
+ 8100n {vdd} 8100.2n 0 8500n 0 8500.2n {vdd} 8900n {vdd} 8900.2n 0 9300n 0 9300.2n {vdd} 9700n {vdd} 9700.2n 0
+ 10100n 0 10100.2n {vdd} 10500n {vdd} 10500.2n 0 10900n 0 10900.2n {vdd} 11300n {vdd} 11300.2n 0
+ 11700n 0 11700.2n {vdd} 12100n {vdd} 12100.2n 0 12500n 0 12500.2n {vdd} 12900n {vdd} 12900.2n 0
+ 13300n 0 13300.2n {vdd} 13700n {vdd} 13700.2n 0 14100n 0 14100.2n {vdd} 14500n {vdd} 14500.2n 0
+ 14900n 0 14900.2n {vdd} 15300n {vdd} 15300.2n 0 15700n 0 15700.2n {vdd})
rsel0 sel0_s sel0 1k
vsel1 sel1_s 0 pwl(0 0 900n 0 900.2n {vdd} 1700n {vdd} 1700.2n 0 2500n 0 2500.2n {vdd} 3300n {vdd} 3300.2n 0
+ 4100n 0 4100.2n {vdd} 4900n {vdd} 4900.2n 0 5700n 0 5700.2n {vdd} 6500n {vdd} 6500.2n 0 7300n 0 7300.2n {vdd}
+ 8100n {vdd} 8100.2n 0 8900n 0 8900.2n {vdd} 9700n {vdd} 9700.2n 0 10500n 0 10500.2n {vdd}
+ 11300n {vdd} 11300.2n 0 12100n 0 12100.2n {vdd} 12900n {vdd} 12900.2n 0 13700n 0 13700.2n {vdd}
+ 14500n {vdd} 14500.2n 0 15300n 0 15300.2n {vdd})
rsel1 sel1_s sel1 1k
vsel2 sel2_s 0 pwl(0 0 1700n 0 1700.2n {vdd} 3300n {vdd} 3300.2n 0 4900n 0 4900.2n {vdd} 6500n {vdd} 6500.2n 0
+ 8100n 0 8100.2n {vdd} 9700n {vdd} 9700.2n 0 11300n 0 11300.2n {vdd} 12900n {vdd} 12900.2n 0
+ 14500n 0 14500.2n {vdd})
rsel2 sel2_s sel2 1k
vsel3 sel3_s 0 pwl(0 0 500n 0 500.2n {vdd} 900n {vdd} 900.2n 0 1300n 0 1300.2n {vdd} 1700n {vdd} 1700.2n 0
+ 2100n 0 2100.2n {vdd} 2500n {vdd} 2500.2n 0 2900n 0 2900.2n {vdd} 3700n {vdd} 3700.2n 0 4100n 0 4100.2n {vdd}
+ 4500n {vdd} 4500.2n 0 4900n 0 4900.2n {vdd} 5300n {vdd} 5300.2n 0 5700n 0 5700.2n {vdd} 6100n {vdd} 6100.2n 0
+ 6900n 0 6900.2n {vdd} 7300n {vdd} 7300.2n 0 7700n 0 7700.2n {vdd} 8100n {vdd} 8100.2n 0 8500n 0 8500.2n {vdd}
+ 8900n {vdd} 8900.2n 0 9300n 0 9300.2n {vdd} 10100n {vdd} 10100.2n 0 10500n 0 10500.2n {vdd}
+ 10900n {vdd} 10900.2n 0 11300n 0 11300.2n {vdd} 11700n {vdd} 11700.2n 0 12100n 0 12100.2n {vdd}
+ 12500n {vdd} 12500.2n 0 13300n 0 13300.2n {vdd} 13700n {vdd} 13700.2n 0 14100n 0 14100.2n {vdd}
+ 14500n {vdd} 14500.2n 0 14900n 0 14900.2n {vdd} 15300n {vdd} 15300.2n 0 15700n 0 15700.2n {vdd})
rsel3 sel3_s sel3 1k
vsel4 sel4_s 0 pwl(0 0 900n 0 900.2n {vdd} 1700n {vdd} 1700.2n 0 2500n 0 2500.2n {vdd} 3300n {vdd} 3300.2n 0
+ 3700n 0 3700.2n {vdd} 4500n {vdd} 4500.2n 0 5300n 0 5300.2n {vdd} 6100n {vdd} 6100.2n 0 6500n 0 6500.2n {vdd}
+ 7300n {vdd} 7300.2n 0 8100n 0 8100.2n {vdd} 8900n {vdd} 8900.2n 0 9700n 0 9700.2n {vdd} 10100n {vdd} 10100.2n 0
+ 10900n 0 10900.2n {vdd} 11700n {vdd} 11700.2n 0 12500n 0 12500.2n {vdd} 12900n {vdd} 12900.2n 0
+ 13700n 0 13700.2n {vdd} 14500n {vdd} 14500.2n 0 15300n 0 15300.2n {vdd})
rsel4 sel4_s sel4 1k
vsel5 sel5_s 0 pwl(0 0 1700n 0 1700.2n {vdd} 3300n {vdd} 3300.2n 0 4500n 0 4500.2n {vdd} 6100n {vdd} 6100.2n 0
+ 7300n 0 7300.2n {vdd} 8900n {vdd} 8900.2n 0 10100n 0 10100.2n {vdd} 11700n {vdd} 11700.2n 0
+ 12900n 0 12900.2n {vdd} 14500n {vdd} 14500.2n 0)
rsel5 sel5_s sel5 1k
vsel6 sel6_s 0 pwl(0 0 3300n 0 3300.2n {vdd} 6100n {vdd} 6100.2n 0 8900n 0 8900.2n {vdd} 11700n {vdd} 11700.2n 0
+ 14500n 0 14500.2n {vdd})
rsel6 sel6_s sel6 1k

* --- the macro; RND and OBS each load a flip-flop D pin of the counter plus wire (estimate)
xdut vdda vdd 0 clk vref ibias trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 rnd obs ridge_top
crnd rnd 0 10f                 ; estimated load: counter D pin and ~50 um of wire
cobs obs 0 10f                 ; estimated load: counter D pin and ~50 um of wire

* --- per-cycle noise: one seeded gaussian current into each latch's Q node, a new value each
* cycle, stepping 100 ns into the reset half. Sigma 200 nA is an estimate, not a measurement of
* noise in transient (ngspice devices are silent there): the noise bench's in_na at tt, the white
* noise of one NAND at its threshold over the regeneration bandwidth (884 uV) times its
* conductance there (225 uS). The same value is used at every corner (noise bench: 76 nA at ss,
* 341 nA at ff).
in0_0 0 xdut.xcore.xb0.xa.q0 dc 0 trrandom(2 400n 100n 200n 0)
in0_1 0 xdut.xcore.xb0.xa.q1 dc 0 trrandom(2 400n 100n 200n 0)
in0_2 0 xdut.xcore.xb0.xa.q2 dc 0 trrandom(2 400n 100n 200n 0)
in0_3 0 xdut.xcore.xb0.xa.q3 dc 0 trrandom(2 400n 100n 200n 0)
in0_4 0 xdut.xcore.xb0.xa.q4 dc 0 trrandom(2 400n 100n 200n 0)
in0_5 0 xdut.xcore.xb0.xa.q5 dc 0 trrandom(2 400n 100n 200n 0)
in0_6 0 xdut.xcore.xb0.xa.q6 dc 0 trrandom(2 400n 100n 200n 0)
in0_7 0 xdut.xcore.xb0.xa.q7 dc 0 trrandom(2 400n 100n 200n 0)
in0_8 0 xdut.xcore.xb0.xa.q8 dc 0 trrandom(2 400n 100n 200n 0)
in0_9 0 xdut.xcore.xb0.xa.q9 dc 0 trrandom(2 400n 100n 200n 0)
in0_10 0 xdut.xcore.xb0.xa.q10 dc 0 trrandom(2 400n 100n 200n 0)
in0_11 0 xdut.xcore.xb0.xa.q11 dc 0 trrandom(2 400n 100n 200n 0)
in0_12 0 xdut.xcore.xb0.xa.q12 dc 0 trrandom(2 400n 100n 200n 0)
in0_13 0 xdut.xcore.xb0.xa.q13 dc 0 trrandom(2 400n 100n 200n 0)
in0_14 0 xdut.xcore.xb0.xa.q14 dc 0 trrandom(2 400n 100n 200n 0)
in0_15 0 xdut.xcore.xb0.xa.q15 dc 0 trrandom(2 400n 100n 200n 0)
in1_0 0 xdut.xcore.xb1.xa.q0 dc 0 trrandom(2 400n 100n 200n 0)
in1_1 0 xdut.xcore.xb1.xa.q1 dc 0 trrandom(2 400n 100n 200n 0)
in1_2 0 xdut.xcore.xb1.xa.q2 dc 0 trrandom(2 400n 100n 200n 0)
in1_3 0 xdut.xcore.xb1.xa.q3 dc 0 trrandom(2 400n 100n 200n 0)
in1_4 0 xdut.xcore.xb1.xa.q4 dc 0 trrandom(2 400n 100n 200n 0)
in1_5 0 xdut.xcore.xb1.xa.q5 dc 0 trrandom(2 400n 100n 200n 0)
in1_6 0 xdut.xcore.xb1.xa.q6 dc 0 trrandom(2 400n 100n 200n 0)
in1_7 0 xdut.xcore.xb1.xa.q7 dc 0 trrandom(2 400n 100n 200n 0)
in1_8 0 xdut.xcore.xb1.xa.q8 dc 0 trrandom(2 400n 100n 200n 0)
in1_9 0 xdut.xcore.xb1.xa.q9 dc 0 trrandom(2 400n 100n 200n 0)
in1_10 0 xdut.xcore.xb1.xa.q10 dc 0 trrandom(2 400n 100n 200n 0)
in1_11 0 xdut.xcore.xb1.xa.q11 dc 0 trrandom(2 400n 100n 200n 0)
in1_12 0 xdut.xcore.xb1.xa.q12 dc 0 trrandom(2 400n 100n 200n 0)
in1_13 0 xdut.xcore.xb1.xa.q13 dc 0 trrandom(2 400n 100n 200n 0)
in1_14 0 xdut.xcore.xb1.xa.q14 dc 0 trrandom(2 400n 100n 200n 0)
in1_15 0 xdut.xcore.xb1.xa.q15 dc 0 trrandom(2 400n 100n 200n 0)
in2_0 0 xdut.xcore.xb2.xa.q0 dc 0 trrandom(2 400n 100n 200n 0)
in2_1 0 xdut.xcore.xb2.xa.q1 dc 0 trrandom(2 400n 100n 200n 0)
in2_2 0 xdut.xcore.xb2.xa.q2 dc 0 trrandom(2 400n 100n 200n 0)
in2_3 0 xdut.xcore.xb2.xa.q3 dc 0 trrandom(2 400n 100n 200n 0)
in2_4 0 xdut.xcore.xb2.xa.q4 dc 0 trrandom(2 400n 100n 200n 0)
in2_5 0 xdut.xcore.xb2.xa.q5 dc 0 trrandom(2 400n 100n 200n 0)
in2_6 0 xdut.xcore.xb2.xa.q6 dc 0 trrandom(2 400n 100n 200n 0)
in2_7 0 xdut.xcore.xb2.xa.q7 dc 0 trrandom(2 400n 100n 200n 0)
in2_8 0 xdut.xcore.xb2.xa.q8 dc 0 trrandom(2 400n 100n 200n 0)
in2_9 0 xdut.xcore.xb2.xa.q9 dc 0 trrandom(2 400n 100n 200n 0)
in2_10 0 xdut.xcore.xb2.xa.q10 dc 0 trrandom(2 400n 100n 200n 0)
in2_11 0 xdut.xcore.xb2.xa.q11 dc 0 trrandom(2 400n 100n 200n 0)
in2_12 0 xdut.xcore.xb2.xa.q12 dc 0 trrandom(2 400n 100n 200n 0)
in2_13 0 xdut.xcore.xb2.xa.q13 dc 0 trrandom(2 400n 100n 200n 0)
in2_14 0 xdut.xcore.xb2.xa.q14 dc 0 trrandom(2 400n 100n 200n 0)
in2_15 0 xdut.xcore.xb2.xa.q15 dc 0 trrandom(2 400n 100n 200n 0)
in3_0 0 xdut.xcore.xb3.xa.q0 dc 0 trrandom(2 400n 100n 200n 0)
in3_1 0 xdut.xcore.xb3.xa.q1 dc 0 trrandom(2 400n 100n 200n 0)
in3_2 0 xdut.xcore.xb3.xa.q2 dc 0 trrandom(2 400n 100n 200n 0)
in3_3 0 xdut.xcore.xb3.xa.q3 dc 0 trrandom(2 400n 100n 200n 0)
in3_4 0 xdut.xcore.xb3.xa.q4 dc 0 trrandom(2 400n 100n 200n 0)
in3_5 0 xdut.xcore.xb3.xa.q5 dc 0 trrandom(2 400n 100n 200n 0)
in3_6 0 xdut.xcore.xb3.xa.q6 dc 0 trrandom(2 400n 100n 200n 0)
in3_7 0 xdut.xcore.xb3.xa.q7 dc 0 trrandom(2 400n 100n 200n 0)
in3_8 0 xdut.xcore.xb3.xa.q8 dc 0 trrandom(2 400n 100n 200n 0)
in3_9 0 xdut.xcore.xb3.xa.q9 dc 0 trrandom(2 400n 100n 200n 0)
in3_10 0 xdut.xcore.xb3.xa.q10 dc 0 trrandom(2 400n 100n 200n 0)
in3_11 0 xdut.xcore.xb3.xa.q11 dc 0 trrandom(2 400n 100n 200n 0)
in3_12 0 xdut.xcore.xb3.xa.q12 dc 0 trrandom(2 400n 100n 200n 0)
in3_13 0 xdut.xcore.xb3.xa.q13 dc 0 trrandom(2 400n 100n 200n 0)
in3_14 0 xdut.xcore.xb3.xa.q14 dc 0 trrandom(2 400n 100n 200n 0)
in3_15 0 xdut.xcore.xb3.xa.q15 dc 0 trrandom(2 400n 100n 200n 0)
in4_0 0 xdut.xcore.xb4.xa.q0 dc 0 trrandom(2 400n 100n 200n 0)
in4_1 0 xdut.xcore.xb4.xa.q1 dc 0 trrandom(2 400n 100n 200n 0)
in4_2 0 xdut.xcore.xb4.xa.q2 dc 0 trrandom(2 400n 100n 200n 0)
in4_3 0 xdut.xcore.xb4.xa.q3 dc 0 trrandom(2 400n 100n 200n 0)
in4_4 0 xdut.xcore.xb4.xa.q4 dc 0 trrandom(2 400n 100n 200n 0)
in4_5 0 xdut.xcore.xb4.xa.q5 dc 0 trrandom(2 400n 100n 200n 0)
in4_6 0 xdut.xcore.xb4.xa.q6 dc 0 trrandom(2 400n 100n 200n 0)
in4_7 0 xdut.xcore.xb4.xa.q7 dc 0 trrandom(2 400n 100n 200n 0)
in4_8 0 xdut.xcore.xb4.xa.q8 dc 0 trrandom(2 400n 100n 200n 0)
in4_9 0 xdut.xcore.xb4.xa.q9 dc 0 trrandom(2 400n 100n 200n 0)
in4_10 0 xdut.xcore.xb4.xa.q10 dc 0 trrandom(2 400n 100n 200n 0)
in4_11 0 xdut.xcore.xb4.xa.q11 dc 0 trrandom(2 400n 100n 200n 0)
in4_12 0 xdut.xcore.xb4.xa.q12 dc 0 trrandom(2 400n 100n 200n 0)
in4_13 0 xdut.xcore.xb4.xa.q13 dc 0 trrandom(2 400n 100n 200n 0)
in4_14 0 xdut.xcore.xb4.xa.q14 dc 0 trrandom(2 400n 100n 200n 0)
in4_15 0 xdut.xcore.xb4.xa.q15 dc 0 trrandom(2 400n 100n 200n 0)
in5_0 0 xdut.xcore.xb5.xa.q0 dc 0 trrandom(2 400n 100n 200n 0)
in5_1 0 xdut.xcore.xb5.xa.q1 dc 0 trrandom(2 400n 100n 200n 0)
in5_2 0 xdut.xcore.xb5.xa.q2 dc 0 trrandom(2 400n 100n 200n 0)
in5_3 0 xdut.xcore.xb5.xa.q3 dc 0 trrandom(2 400n 100n 200n 0)
in5_4 0 xdut.xcore.xb5.xa.q4 dc 0 trrandom(2 400n 100n 200n 0)
in5_5 0 xdut.xcore.xb5.xa.q5 dc 0 trrandom(2 400n 100n 200n 0)
in5_6 0 xdut.xcore.xb5.xa.q6 dc 0 trrandom(2 400n 100n 200n 0)
in5_7 0 xdut.xcore.xb5.xa.q7 dc 0 trrandom(2 400n 100n 200n 0)
in5_8 0 xdut.xcore.xb5.xa.q8 dc 0 trrandom(2 400n 100n 200n 0)
in5_9 0 xdut.xcore.xb5.xa.q9 dc 0 trrandom(2 400n 100n 200n 0)
in5_10 0 xdut.xcore.xb5.xa.q10 dc 0 trrandom(2 400n 100n 200n 0)
in5_11 0 xdut.xcore.xb5.xa.q11 dc 0 trrandom(2 400n 100n 200n 0)
in5_12 0 xdut.xcore.xb5.xa.q12 dc 0 trrandom(2 400n 100n 200n 0)
in5_13 0 xdut.xcore.xb5.xa.q13 dc 0 trrandom(2 400n 100n 200n 0)
in5_14 0 xdut.xcore.xb5.xa.q14 dc 0 trrandom(2 400n 100n 200n 0)
in5_15 0 xdut.xcore.xb5.xa.q15 dc 0 trrandom(2 400n 100n 200n 0)
in6_0 0 xdut.xcore.xb6.xa.q0 dc 0 trrandom(2 400n 100n 200n 0)
in6_1 0 xdut.xcore.xb6.xa.q1 dc 0 trrandom(2 400n 100n 200n 0)
in6_2 0 xdut.xcore.xb6.xa.q2 dc 0 trrandom(2 400n 100n 200n 0)
in6_3 0 xdut.xcore.xb6.xa.q3 dc 0 trrandom(2 400n 100n 200n 0)
in6_4 0 xdut.xcore.xb6.xa.q4 dc 0 trrandom(2 400n 100n 200n 0)
in6_5 0 xdut.xcore.xb6.xa.q5 dc 0 trrandom(2 400n 100n 200n 0)
in6_6 0 xdut.xcore.xb6.xa.q6 dc 0 trrandom(2 400n 100n 200n 0)
in6_7 0 xdut.xcore.xb6.xa.q7 dc 0 trrandom(2 400n 100n 200n 0)
in6_8 0 xdut.xcore.xb6.xa.q8 dc 0 trrandom(2 400n 100n 200n 0)
in6_9 0 xdut.xcore.xb6.xa.q9 dc 0 trrandom(2 400n 100n 200n 0)
in6_10 0 xdut.xcore.xb6.xa.q10 dc 0 trrandom(2 400n 100n 200n 0)
in6_11 0 xdut.xcore.xb6.xa.q11 dc 0 trrandom(2 400n 100n 200n 0)
in6_12 0 xdut.xcore.xb6.xa.q12 dc 0 trrandom(2 400n 100n 200n 0)
in6_13 0 xdut.xcore.xb6.xa.q13 dc 0 trrandom(2 400n 100n 200n 0)
in6_14 0 xdut.xcore.xb6.xa.q14 dc 0 trrandom(2 400n 100n 200n 0)
in6_15 0 xdut.xcore.xb6.xa.q15 dc 0 trrandom(2 400n 100n 200n 0)
in7_0 0 xdut.xcore.xb7.xa.q0 dc 0 trrandom(2 400n 100n 200n 0)
in7_1 0 xdut.xcore.xb7.xa.q1 dc 0 trrandom(2 400n 100n 200n 0)
in7_2 0 xdut.xcore.xb7.xa.q2 dc 0 trrandom(2 400n 100n 200n 0)
in7_3 0 xdut.xcore.xb7.xa.q3 dc 0 trrandom(2 400n 100n 200n 0)
in7_4 0 xdut.xcore.xb7.xa.q4 dc 0 trrandom(2 400n 100n 200n 0)
in7_5 0 xdut.xcore.xb7.xa.q5 dc 0 trrandom(2 400n 100n 200n 0)
in7_6 0 xdut.xcore.xb7.xa.q6 dc 0 trrandom(2 400n 100n 200n 0)
in7_7 0 xdut.xcore.xb7.xa.q7 dc 0 trrandom(2 400n 100n 200n 0)
in7_8 0 xdut.xcore.xb7.xa.q8 dc 0 trrandom(2 400n 100n 200n 0)
in7_9 0 xdut.xcore.xb7.xa.q9 dc 0 trrandom(2 400n 100n 200n 0)
in7_10 0 xdut.xcore.xb7.xa.q10 dc 0 trrandom(2 400n 100n 200n 0)
in7_11 0 xdut.xcore.xb7.xa.q11 dc 0 trrandom(2 400n 100n 200n 0)
in7_12 0 xdut.xcore.xb7.xa.q12 dc 0 trrandom(2 400n 100n 200n 0)
in7_13 0 xdut.xcore.xb7.xa.q13 dc 0 trrandom(2 400n 100n 200n 0)
in7_14 0 xdut.xcore.xb7.xa.q14 dc 0 trrandom(2 400n 100n 200n 0)
in7_15 0 xdut.xcore.xb7.xa.q15 dc 0 trrandom(2 400n 100n 200n 0)

* --- integration pacing (bench only, carries no current): a breakpoint every 80 ps for the
* 2 ns in which the latches regenerate (about 20 time constants at ss, -20 C). An implicit
* integrator taking steps much longer than the latch time constant (~100 ps) damps the growth from
* the metastable point and would hold a latch near it for far longer than the circuit does.
vpace pace 0 pwl(0 0 200.50n 0 200.58n 0 200.66n 0 200.74n 0 200.82n 0 200.90n 0 200.98n 0 201.06n 0
+ 201.14n 0 201.22n 0 201.30n 0 201.38n 0 201.46n 0 201.54n 0 201.62n 0 201.70n 0 201.78n 0 201.86n 0
+ 201.94n 0 202.02n 0 202.10n 0 202.18n 0 202.26n 0 202.34n 0 202.42n 0 202.50n 0 600.50n 0 600.58n 0
+ 600.66n 0 600.74n 0 600.82n 0 600.90n 0 600.98n 0 601.06n 0 601.14n 0 601.22n 0 601.30n 0 601.38n 0
+ 601.46n 0 601.54n 0 601.62n 0 601.70n 0 601.78n 0 601.86n 0 601.94n 0 602.02n 0 602.10n 0 602.18n 0
+ 602.26n 0 602.34n 0 602.42n 0 602.50n 0 1000.50n 0 1000.58n 0 1000.66n 0 1000.74n 0 1000.82n 0
+ 1000.90n 0 1000.98n 0 1001.06n 0 1001.14n 0 1001.22n 0 1001.30n 0 1001.38n 0 1001.46n 0 1001.54n 0
+ 1001.62n 0 1001.70n 0 1001.78n 0 1001.86n 0 1001.94n 0 1002.02n 0 1002.10n 0 1002.18n 0 1002.26n 0
+ 1002.34n 0 1002.42n 0 1002.50n 0 1400.50n 0 1400.58n 0 1400.66n 0 1400.74n 0 1400.82n 0 1400.90n 0
+ 1400.98n 0 1401.06n 0 1401.14n 0 1401.22n 0 1401.30n 0 1401.38n 0 1401.46n 0 1401.54n 0 1401.62n 0
+ 1401.70n 0 1401.78n 0 1401.86n 0 1401.94n 0 1402.02n 0 1402.10n 0 1402.18n 0 1402.26n 0 1402.34n 0
+ 1402.42n 0 1402.50n 0 1800.50n 0 1800.58n 0 1800.66n 0 1800.74n 0 1800.82n 0 1800.90n 0 1800.98n 0
+ 1801.06n 0 1801.14n 0 1801.22n 0 1801.30n 0 1801.38n 0 1801.46n 0 1801.54n 0 1801.62n 0 1801.70n 0
+ 1801.78n 0 1801.86n 0 1801.94n 0 1802.02n 0 1802.10n 0 1802.18n 0 1802.26n 0 1802.34n 0 1802.42n 0
+ 1802.50n 0 2200.50n 0 2200.58n 0 2200.66n 0 2200.74n 0 2200.82n 0 2200.90n 0 2200.98n 0 2201.06n 0
+ 2201.14n 0 2201.22n 0 2201.30n 0 2201.38n 0 2201.46n 0 2201.54n 0 2201.62n 0 2201.70n 0 2201.78n 0
+ 2201.86n 0 2201.94n 0 2202.02n 0 2202.10n 0 2202.18n 0 2202.26n 0 2202.34n 0 2202.42n 0 2202.50n 0
+ 2600.50n 0 2600.58n 0 2600.66n 0 2600.74n 0 2600.82n 0 2600.90n 0 2600.98n 0 2601.06n 0 2601.14n 0
+ 2601.22n 0 2601.30n 0 2601.38n 0 2601.46n 0 2601.54n 0 2601.62n 0 2601.70n 0 2601.78n 0 2601.86n 0
+ 2601.94n 0 2602.02n 0 2602.10n 0 2602.18n 0 2602.26n 0 2602.34n 0 2602.42n 0 2602.50n 0 3000.50n 0
+ 3000.58n 0 3000.66n 0 3000.74n 0 3000.82n 0 3000.90n 0 3000.98n 0 3001.06n 0 3001.14n 0 3001.22n 0
+ 3001.30n 0 3001.38n 0 3001.46n 0 3001.54n 0 3001.62n 0 3001.70n 0 3001.78n 0 3001.86n 0 3001.94n 0
+ 3002.02n 0 3002.10n 0 3002.18n 0 3002.26n 0 3002.34n 0 3002.42n 0 3002.50n 0 3400.50n 0 3400.58n 0
+ 3400.66n 0 3400.74n 0 3400.82n 0 3400.90n 0 3400.98n 0 3401.06n 0 3401.14n 0 3401.22n 0 3401.30n 0
+ 3401.38n 0 3401.46n 0 3401.54n 0 3401.62n 0 3401.70n 0 3401.78n 0 3401.86n 0 3401.94n 0 3402.02n 0
+ 3402.10n 0 3402.18n 0 3402.26n 0 3402.34n 0 3402.42n 0 3402.50n 0 3800.50n 0 3800.58n 0 3800.66n 0
+ 3800.74n 0 3800.82n 0 3800.90n 0 3800.98n 0 3801.06n 0 3801.14n 0 3801.22n 0 3801.30n 0 3801.38n 0
+ 3801.46n 0 3801.54n 0 3801.62n 0 3801.70n 0 3801.78n 0 3801.86n 0 3801.94n 0 3802.02n 0 3802.10n 0
+ 3802.18n 0 3802.26n 0 3802.34n 0 3802.42n 0 3802.50n 0 4200.50n 0 4200.58n 0 4200.66n 0 4200.74n 0
+ 4200.82n 0 4200.90n 0 4200.98n 0 4201.06n 0 4201.14n 0 4201.22n 0 4201.30n 0 4201.38n 0 4201.46n 0
+ 4201.54n 0 4201.62n 0 4201.70n 0 4201.78n 0 4201.86n 0 4201.94n 0 4202.02n 0 4202.10n 0 4202.18n 0
+ 4202.26n 0 4202.34n 0 4202.42n 0 4202.50n 0 4600.50n 0 4600.58n 0 4600.66n 0 4600.74n 0 4600.82n 0
+ 4600.90n 0 4600.98n 0 4601.06n 0 4601.14n 0 4601.22n 0 4601.30n 0 4601.38n 0 4601.46n 0 4601.54n 0
+ 4601.62n 0 4601.70n 0 4601.78n 0 4601.86n 0 4601.94n 0 4602.02n 0 4602.10n 0 4602.18n 0 4602.26n 0
+ 4602.34n 0 4602.42n 0 4602.50n 0 5000.50n 0 5000.58n 0 5000.66n 0 5000.74n 0 5000.82n 0 5000.90n 0
+ 5000.98n 0 5001.06n 0 5001.14n 0 5001.22n 0 5001.30n 0 5001.38n 0 5001.46n 0 5001.54n 0 5001.62n 0
+ 5001.70n 0 5001.78n 0 5001.86n 0 5001.94n 0 5002.02n 0 5002.10n 0 5002.18n 0 5002.26n 0 5002.34n 0
+ 5002.42n 0 5002.50n 0 5400.50n 0 5400.58n 0 5400.66n 0 5400.74n 0 5400.82n 0 5400.90n 0 5400.98n 0
+ 5401.06n 0 5401.14n 0 5401.22n 0 5401.30n 0 5401.38n 0 5401.46n 0 5401.54n 0 5401.62n 0 5401.70n 0
+ 5401.78n 0 5401.86n 0 5401.94n 0 5402.02n 0 5402.10n 0 5402.18n 0 5402.26n 0 5402.34n 0 5402.42n 0
+ 5402.50n 0 5800.50n 0 5800.58n 0 5800.66n 0 5800.74n 0 5800.82n 0 5800.90n 0 5800.98n 0 5801.06n 0
+ 5801.14n 0 5801.22n 0 5801.30n 0 5801.38n 0 5801.46n 0 5801.54n 0 5801.62n 0 5801.70n 0 5801.78n 0
+ 5801.86n 0 5801.94n 0 5802.02n 0 5802.10n 0 5802.18n 0 5802.26n 0 5802.34n 0 5802.42n 0 5802.50n 0
+ 6200.50n 0 6200.58n 0 6200.66n 0 6200.74n 0 6200.82n 0 6200.90n 0 6200.98n 0 6201.06n 0 6201.14n 0
+ 6201.22n 0 6201.30n 0 6201.38n 0 6201.46n 0 6201.54n 0 6201.62n 0 6201.70n 0 6201.78n 0 6201.86n 0
+ 6201.94n 0 6202.02n 0 6202.10n 0 6202.18n 0 6202.26n 0 6202.34n 0 6202.42n 0 6202.50n 0 6600.50n 0
+ 6600.58n 0 6600.66n 0 6600.74n 0 6600.82n 0 6600.90n 0 6600.98n 0 6601.06n 0 6601.14n 0 6601.22n 0
+ 6601.30n 0 6601.38n 0 6601.46n 0 6601.54n 0 6601.62n 0 6601.70n 0 6601.78n 0 6601.86n 0 6601.94n 0
+ 6602.02n 0 6602.10n 0 6602.18n 0 6602.26n 0 6602.34n 0 6602.42n 0 6602.50n 0 7000.50n 0 7000.58n 0
+ 7000.66n 0 7000.74n 0 7000.82n 0 7000.90n 0 7000.98n 0 7001.06n 0 7001.14n 0 7001.22n 0 7001.30n 0
+ 7001.38n 0 7001.46n 0 7001.54n 0 7001.62n 0 7001.70n 0 7001.78n 0 7001.86n 0 7001.94n 0 7002.02n 0
+ 7002.10n 0 7002.18n 0 7002.26n 0 7002.34n 0 7002.42n 0 7002.50n 0 7400.50n 0 7400.58n 0 7400.66n 0
+ 7400.74n 0 7400.82n 0 7400.90n 0 7400.98n 0 7401.06n 0 7401.14n 0 7401.22n 0 7401.30n 0 7401.38n 0
+ 7401.46n 0 7401.54n 0 7401.62n 0 7401.70n 0 7401.78n 0 7401.86n 0 7401.94n 0 7402.02n 0 7402.10n 0
+ 7402.18n 0 7402.26n 0 7402.34n 0 7402.42n 0 7402.50n 0 7800.50n 0 7800.58n 0 7800.66n 0 7800.74n 0
+ 7800.82n 0 7800.90n 0 7800.98n 0 7801.06n 0 7801.14n 0 7801.22n 0 7801.30n 0 7801.38n 0 7801.46n 0
+ 7801.54n 0 7801.62n 0 7801.70n 0 7801.78n 0 7801.86n 0 7801.94n 0 7802.02n 0 7802.10n 0 7802.18n 0
+ 7802.26n 0 7802.34n 0 7802.42n 0 7802.50n 0 8200.50n 0 8200.58n 0 8200.66n 0 8200.74n 0 8200.82n 0
+ 8200.90n 0 8200.98n 0 8201.06n 0 8201.14n 0 8201.22n 0 8201.30n 0 8201.38n 0 8201.46n 0 8201.54n 0
+ 8201.62n 0 8201.70n 0 8201.78n 0 8201.86n 0 8201.94n 0 8202.02n 0 8202.10n 0 8202.18n 0 8202.26n 0
+ 8202.34n 0 8202.42n 0 8202.50n 0 8600.50n 0 8600.58n 0 8600.66n 0 8600.74n 0 8600.82n 0 8600.90n 0
+ 8600.98n 0 8601.06n 0 8601.14n 0 8601.22n 0 8601.30n 0 8601.38n 0 8601.46n 0 8601.54n 0 8601.62n 0
+ 8601.70n 0 8601.78n 0 8601.86n 0 8601.94n 0 8602.02n 0 8602.10n 0 8602.18n 0 8602.26n 0 8602.34n 0
+ 8602.42n 0 8602.50n 0 9000.50n 0 9000.58n 0 9000.66n 0 9000.74n 0 9000.82n 0 9000.90n 0 9000.98n 0
+ 9001.06n 0 9001.14n 0 9001.22n 0 9001.30n 0 9001.38n 0 9001.46n 0 9001.54n 0 9001.62n 0 9001.70n 0
+ 9001.78n 0 9001.86n 0 9001.94n 0 9002.02n 0 9002.10n 0 9002.18n 0 9002.26n 0 9002.34n 0 9002.42n 0
+ 9002.50n 0 9400.50n 0 9400.58n 0 9400.66n 0 9400.74n 0 9400.82n 0 9400.90n 0 9400.98n 0 9401.06n 0
+ 9401.14n 0 9401.22n 0 9401.30n 0 9401.38n 0 9401.46n 0 9401.54n 0 9401.62n 0 9401.70n 0 9401.78n 0
+ 9401.86n 0 9401.94n 0 9402.02n 0 9402.10n 0 9402.18n 0 9402.26n 0 9402.34n 0 9402.42n 0 9402.50n 0
+ 9800.50n 0 9800.58n 0 9800.66n 0 9800.74n 0 9800.82n 0 9800.90n 0 9800.98n 0 9801.06n 0 9801.14n 0
+ 9801.22n 0 9801.30n 0 9801.38n 0 9801.46n 0 9801.54n 0 9801.62n 0 9801.70n 0 9801.78n 0 9801.86n 0
+ 9801.94n 0 9802.02n 0 9802.10n 0 9802.18n 0 9802.26n 0 9802.34n 0 9802.42n 0 9802.50n 0 10200.50n 0
+ 10200.58n 0 10200.66n 0 10200.74n 0 10200.82n 0 10200.90n 0 10200.98n 0 10201.06n 0 10201.14n 0
+ 10201.22n 0 10201.30n 0 10201.38n 0 10201.46n 0 10201.54n 0 10201.62n 0 10201.70n 0 10201.78n 0
+ 10201.86n 0 10201.94n 0 10202.02n 0 10202.10n 0 10202.18n 0 10202.26n 0 10202.34n 0 10202.42n 0
+ 10202.50n 0 10600.50n 0 10600.58n 0 10600.66n 0 10600.74n 0 10600.82n 0 10600.90n 0 10600.98n 0
+ 10601.06n 0 10601.14n 0 10601.22n 0 10601.30n 0 10601.38n 0 10601.46n 0 10601.54n 0 10601.62n 0
+ 10601.70n 0 10601.78n 0 10601.86n 0 10601.94n 0 10602.02n 0 10602.10n 0 10602.18n 0 10602.26n 0
+ 10602.34n 0 10602.42n 0 10602.50n 0 11000.50n 0 11000.58n 0 11000.66n 0 11000.74n 0 11000.82n 0
+ 11000.90n 0 11000.98n 0 11001.06n 0 11001.14n 0 11001.22n 0 11001.30n 0 11001.38n 0 11001.46n 0
+ 11001.54n 0 11001.62n 0 11001.70n 0 11001.78n 0 11001.86n 0 11001.94n 0 11002.02n 0 11002.10n 0
+ 11002.18n 0 11002.26n 0 11002.34n 0 11002.42n 0 11002.50n 0 11400.50n 0 11400.58n 0 11400.66n 0
+ 11400.74n 0 11400.82n 0 11400.90n 0 11400.98n 0 11401.06n 0 11401.14n 0 11401.22n 0 11401.30n 0
+ 11401.38n 0 11401.46n 0 11401.54n 0 11401.62n 0 11401.70n 0 11401.78n 0 11401.86n 0 11401.94n 0
+ 11402.02n 0 11402.10n 0 11402.18n 0 11402.26n 0 11402.34n 0 11402.42n 0 11402.50n 0 11800.50n 0
+ 11800.58n 0 11800.66n 0 11800.74n 0 11800.82n 0 11800.90n 0 11800.98n 0 11801.06n 0 11801.14n 0
+ 11801.22n 0 11801.30n 0 11801.38n 0 11801.46n 0 11801.54n 0 11801.62n 0 11801.70n 0 11801.78n 0
+ 11801.86n 0 11801.94n 0 11802.02n 0 11802.10n 0 11802.18n 0 11802.26n 0 11802.34n 0 11802.42n 0
+ 11802.50n 0 12200.50n 0 12200.58n 0 12200.66n 0 12200.74n 0 12200.82n 0 12200.90n 0 12200.98n 0
+ 12201.06n 0 12201.14n 0 12201.22n 0 12201.30n 0 12201.38n 0 12201.46n 0 12201.54n 0 12201.62n 0
+ 12201.70n 0 12201.78n 0 12201.86n 0 12201.94n 0 12202.02n 0 12202.10n 0 12202.18n 0 12202.26n 0
+ 12202.34n 0 12202.42n 0 12202.50n 0 12600.50n 0 12600.58n 0 12600.66n 0 12600.74n 0 12600.82n 0
+ 12600.90n 0 12600.98n 0 12601.06n 0 12601.14n 0 12601.22n 0 12601.30n 0 12601.38n 0 12601.46n 0
+ 12601.54n 0 12601.62n 0 12601.70n 0 12601.78n 0 12601.86n 0 12601.94n 0 12602.02n 0 12602.10n 0
+ 12602.18n 0 12602.26n 0 12602.34n 0 12602.42n 0 12602.50n 0 13000.50n 0 13000.58n 0 13000.66n 0
+ 13000.74n 0 13000.82n 0 13000.90n 0 13000.98n 0 13001.06n 0 13001.14n 0 13001.22n 0 13001.30n 0
+ 13001.38n 0 13001.46n 0 13001.54n 0 13001.62n 0 13001.70n 0 13001.78n 0 13001.86n 0 13001.94n 0
+ 13002.02n 0 13002.10n 0 13002.18n 0 13002.26n 0 13002.34n 0 13002.42n 0 13002.50n 0 13400.50n 0
+ 13400.58n 0 13400.66n 0 13400.74n 0 13400.82n 0 13400.90n 0 13400.98n 0 13401.06n 0 13401.14n 0
+ 13401.22n 0 13401.30n 0 13401.38n 0 13401.46n 0 13401.54n 0 13401.62n 0 13401.70n 0 13401.78n 0
+ 13401.86n 0 13401.94n 0 13402.02n 0 13402.10n 0 13402.18n 0 13402.26n 0 13402.34n 0 13402.42n 0
+ 13402.50n 0 13800.50n 0 13800.58n 0 13800.66n 0 13800.74n 0 13800.82n 0 13800.90n 0 13800.98n 0
+ 13801.06n 0 13801.14n 0 13801.22n 0 13801.30n 0 13801.38n 0 13801.46n 0 13801.54n 0 13801.62n 0
+ 13801.70n 0 13801.78n 0 13801.86n 0 13801.94n 0 13802.02n 0 13802.10n 0 13802.18n 0 13802.26n 0
+ 13802.34n 0 13802.42n 0 13802.50n 0 14200.50n 0 14200.58n 0 14200.66n 0 14200.74n 0 14200.82n 0
+ 14200.90n 0 14200.98n 0 14201.06n 0 14201.14n 0 14201.22n 0 14201.30n 0 14201.38n 0 14201.46n 0
+ 14201.54n 0 14201.62n 0 14201.70n 0 14201.78n 0 14201.86n 0 14201.94n 0 14202.02n 0 14202.10n 0
+ 14202.18n 0 14202.26n 0 14202.34n 0 14202.42n 0 14202.50n 0 14600.50n 0 14600.58n 0 14600.66n 0
+ 14600.74n 0 14600.82n 0 14600.90n 0 14600.98n 0 14601.06n 0 14601.14n 0 14601.22n 0 14601.30n 0
+ 14601.38n 0 14601.46n 0 14601.54n 0 14601.62n 0 14601.70n 0 14601.78n 0 14601.86n 0 14601.94n 0
+ 14602.02n 0 14602.10n 0 14602.18n 0 14602.26n 0 14602.34n 0 14602.42n 0 14602.50n 0 15000.50n 0
+ 15000.58n 0 15000.66n 0 15000.74n 0 15000.82n 0 15000.90n 0 15000.98n 0 15001.06n 0 15001.14n 0
+ 15001.22n 0 15001.30n 0 15001.38n 0 15001.46n 0 15001.54n 0 15001.62n 0 15001.70n 0 15001.78n 0
+ 15001.86n 0 15001.94n 0 15002.02n 0 15002.10n 0 15002.18n 0 15002.26n 0 15002.34n 0 15002.42n 0
+ 15002.50n 0 15400.50n 0 15400.58n 0 15400.66n 0 15400.74n 0 15400.82n 0 15400.90n 0 15400.98n 0
+ 15401.06n 0 15401.14n 0 15401.22n 0 15401.30n 0 15401.38n 0 15401.46n 0 15401.54n 0 15401.62n 0
+ 15401.70n 0 15401.78n 0 15401.86n 0 15401.94n 0 15402.02n 0 15402.10n 0 15402.18n 0 15402.26n 0
+ 15402.34n 0 15402.42n 0 15402.50n 0 15800.50n 0 15800.58n 0 15800.66n 0 15800.74n 0 15800.82n 0
+ 15800.90n 0 15800.98n 0 15801.06n 0 15801.14n 0 15801.22n 0 15801.30n 0 15801.38n 0 15801.46n 0
+ 15801.54n 0 15801.62n 0 15801.70n 0 15801.78n 0 15801.86n 0 15801.94n 0 15802.02n 0 15802.10n 0
+ 15802.18n 0 15802.26n 0 15802.34n 0 15802.42n 0 15802.50n 0)
rpace pace 0 1meg

* --- only what the figures need
.save v(clk) v(vdd) v(rnd) v(obs) v(xdut.visl) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)
+ v(sel6) v(xdut.xcore.xb0.xa.q0) v(xdut.xcore.xb0.xa.qb0) v(xdut.xcore.xb0.xa.q1) v(xdut.xcore.xb0.xa.qb1)
+ v(xdut.xcore.xb0.xa.q2) v(xdut.xcore.xb0.xa.qb2) v(xdut.xcore.xb0.xa.q3) v(xdut.xcore.xb0.xa.qb3)
+ v(xdut.xcore.xb0.xa.q4) v(xdut.xcore.xb0.xa.qb4) v(xdut.xcore.xb0.xa.q5) v(xdut.xcore.xb0.xa.qb5)
+ v(xdut.xcore.xb0.xa.q6) v(xdut.xcore.xb0.xa.qb6) v(xdut.xcore.xb0.xa.q7) v(xdut.xcore.xb0.xa.qb7)
+ v(xdut.xcore.xb0.xa.q8) v(xdut.xcore.xb0.xa.qb8) v(xdut.xcore.xb0.xa.q9) v(xdut.xcore.xb0.xa.qb9)
+ v(xdut.xcore.xb0.xa.q10) v(xdut.xcore.xb0.xa.qb10) v(xdut.xcore.xb0.xa.q11) v(xdut.xcore.xb0.xa.qb11)
+ v(xdut.xcore.xb0.xa.q12) v(xdut.xcore.xb0.xa.qb12) v(xdut.xcore.xb0.xa.q13) v(xdut.xcore.xb0.xa.qb13)
+ v(xdut.xcore.xb0.xa.q14) v(xdut.xcore.xb0.xa.qb14) v(xdut.xcore.xb0.xa.q15) v(xdut.xcore.xb0.xa.qb15)
+ v(xdut.xcore.xb1.xa.q0) v(xdut.xcore.xb1.xa.qb0) v(xdut.xcore.xb1.xa.q1) v(xdut.xcore.xb1.xa.qb1)
+ v(xdut.xcore.xb1.xa.q2) v(xdut.xcore.xb1.xa.qb2) v(xdut.xcore.xb1.xa.q3) v(xdut.xcore.xb1.xa.qb3)
+ v(xdut.xcore.xb1.xa.q4) v(xdut.xcore.xb1.xa.qb4) v(xdut.xcore.xb1.xa.q5) v(xdut.xcore.xb1.xa.qb5)
+ v(xdut.xcore.xb1.xa.q6) v(xdut.xcore.xb1.xa.qb6) v(xdut.xcore.xb1.xa.q7) v(xdut.xcore.xb1.xa.qb7)
+ v(xdut.xcore.xb1.xa.q8) v(xdut.xcore.xb1.xa.qb8) v(xdut.xcore.xb1.xa.q9) v(xdut.xcore.xb1.xa.qb9)
+ v(xdut.xcore.xb1.xa.q10) v(xdut.xcore.xb1.xa.qb10) v(xdut.xcore.xb1.xa.q11) v(xdut.xcore.xb1.xa.qb11)
+ v(xdut.xcore.xb1.xa.q12) v(xdut.xcore.xb1.xa.qb12) v(xdut.xcore.xb1.xa.q13) v(xdut.xcore.xb1.xa.qb13)
+ v(xdut.xcore.xb1.xa.q14) v(xdut.xcore.xb1.xa.qb14) v(xdut.xcore.xb1.xa.q15) v(xdut.xcore.xb1.xa.qb15)
+ v(xdut.xcore.xb2.xa.q0) v(xdut.xcore.xb2.xa.qb0) v(xdut.xcore.xb2.xa.q1) v(xdut.xcore.xb2.xa.qb1)
+ v(xdut.xcore.xb2.xa.q2) v(xdut.xcore.xb2.xa.qb2) v(xdut.xcore.xb2.xa.q3) v(xdut.xcore.xb2.xa.qb3)
+ v(xdut.xcore.xb2.xa.q4) v(xdut.xcore.xb2.xa.qb4) v(xdut.xcore.xb2.xa.q5) v(xdut.xcore.xb2.xa.qb5)
+ v(xdut.xcore.xb2.xa.q6) v(xdut.xcore.xb2.xa.qb6) v(xdut.xcore.xb2.xa.q7) v(xdut.xcore.xb2.xa.qb7)
+ v(xdut.xcore.xb2.xa.q8) v(xdut.xcore.xb2.xa.qb8) v(xdut.xcore.xb2.xa.q9) v(xdut.xcore.xb2.xa.qb9)
+ v(xdut.xcore.xb2.xa.q10) v(xdut.xcore.xb2.xa.qb10) v(xdut.xcore.xb2.xa.q11) v(xdut.xcore.xb2.xa.qb11)
+ v(xdut.xcore.xb2.xa.q12) v(xdut.xcore.xb2.xa.qb12) v(xdut.xcore.xb2.xa.q13) v(xdut.xcore.xb2.xa.qb13)
+ v(xdut.xcore.xb2.xa.q14) v(xdut.xcore.xb2.xa.qb14) v(xdut.xcore.xb2.xa.q15) v(xdut.xcore.xb2.xa.qb15)
+ v(xdut.xcore.xb3.xa.q0) v(xdut.xcore.xb3.xa.qb0) v(xdut.xcore.xb3.xa.q1) v(xdut.xcore.xb3.xa.qb1)
+ v(xdut.xcore.xb3.xa.q2) v(xdut.xcore.xb3.xa.qb2) v(xdut.xcore.xb3.xa.q3) v(xdut.xcore.xb3.xa.qb3)
+ v(xdut.xcore.xb3.xa.q4) v(xdut.xcore.xb3.xa.qb4) v(xdut.xcore.xb3.xa.q5) v(xdut.xcore.xb3.xa.qb5)
+ v(xdut.xcore.xb3.xa.q6) v(xdut.xcore.xb3.xa.qb6) v(xdut.xcore.xb3.xa.q7) v(xdut.xcore.xb3.xa.qb7)
+ v(xdut.xcore.xb3.xa.q8) v(xdut.xcore.xb3.xa.qb8) v(xdut.xcore.xb3.xa.q9) v(xdut.xcore.xb3.xa.qb9)
+ v(xdut.xcore.xb3.xa.q10) v(xdut.xcore.xb3.xa.qb10) v(xdut.xcore.xb3.xa.q11) v(xdut.xcore.xb3.xa.qb11)
+ v(xdut.xcore.xb3.xa.q12) v(xdut.xcore.xb3.xa.qb12) v(xdut.xcore.xb3.xa.q13) v(xdut.xcore.xb3.xa.qb13)
+ v(xdut.xcore.xb3.xa.q14) v(xdut.xcore.xb3.xa.qb14) v(xdut.xcore.xb3.xa.q15) v(xdut.xcore.xb3.xa.qb15)
+ v(xdut.xcore.xb4.xa.q0) v(xdut.xcore.xb4.xa.qb0) v(xdut.xcore.xb4.xa.q1) v(xdut.xcore.xb4.xa.qb1)
+ v(xdut.xcore.xb4.xa.q2) v(xdut.xcore.xb4.xa.qb2) v(xdut.xcore.xb4.xa.q3) v(xdut.xcore.xb4.xa.qb3)
+ v(xdut.xcore.xb4.xa.q4) v(xdut.xcore.xb4.xa.qb4) v(xdut.xcore.xb4.xa.q5) v(xdut.xcore.xb4.xa.qb5)
+ v(xdut.xcore.xb4.xa.q6) v(xdut.xcore.xb4.xa.qb6) v(xdut.xcore.xb4.xa.q7) v(xdut.xcore.xb4.xa.qb7)
+ v(xdut.xcore.xb4.xa.q8) v(xdut.xcore.xb4.xa.qb8) v(xdut.xcore.xb4.xa.q9) v(xdut.xcore.xb4.xa.qb9)
+ v(xdut.xcore.xb4.xa.q10) v(xdut.xcore.xb4.xa.qb10) v(xdut.xcore.xb4.xa.q11) v(xdut.xcore.xb4.xa.qb11)
+ v(xdut.xcore.xb4.xa.q12) v(xdut.xcore.xb4.xa.qb12) v(xdut.xcore.xb4.xa.q13) v(xdut.xcore.xb4.xa.qb13)
+ v(xdut.xcore.xb4.xa.q14) v(xdut.xcore.xb4.xa.qb14) v(xdut.xcore.xb4.xa.q15) v(xdut.xcore.xb4.xa.qb15)
+ v(xdut.xcore.xb5.xa.q0) v(xdut.xcore.xb5.xa.qb0) v(xdut.xcore.xb5.xa.q1) v(xdut.xcore.xb5.xa.qb1)
+ v(xdut.xcore.xb5.xa.q2) v(xdut.xcore.xb5.xa.qb2) v(xdut.xcore.xb5.xa.q3) v(xdut.xcore.xb5.xa.qb3)
+ v(xdut.xcore.xb5.xa.q4) v(xdut.xcore.xb5.xa.qb4) v(xdut.xcore.xb5.xa.q5) v(xdut.xcore.xb5.xa.qb5)
+ v(xdut.xcore.xb5.xa.q6) v(xdut.xcore.xb5.xa.qb6) v(xdut.xcore.xb5.xa.q7) v(xdut.xcore.xb5.xa.qb7)
+ v(xdut.xcore.xb5.xa.q8) v(xdut.xcore.xb5.xa.qb8) v(xdut.xcore.xb5.xa.q9) v(xdut.xcore.xb5.xa.qb9)
+ v(xdut.xcore.xb5.xa.q10) v(xdut.xcore.xb5.xa.qb10) v(xdut.xcore.xb5.xa.q11) v(xdut.xcore.xb5.xa.qb11)
+ v(xdut.xcore.xb5.xa.q12) v(xdut.xcore.xb5.xa.qb12) v(xdut.xcore.xb5.xa.q13) v(xdut.xcore.xb5.xa.qb13)
+ v(xdut.xcore.xb5.xa.q14) v(xdut.xcore.xb5.xa.qb14) v(xdut.xcore.xb5.xa.q15) v(xdut.xcore.xb5.xa.qb15)
+ v(xdut.xcore.xb6.xa.q0) v(xdut.xcore.xb6.xa.qb0) v(xdut.xcore.xb6.xa.q1) v(xdut.xcore.xb6.xa.qb1)
+ v(xdut.xcore.xb6.xa.q2) v(xdut.xcore.xb6.xa.qb2) v(xdut.xcore.xb6.xa.q3) v(xdut.xcore.xb6.xa.qb3)
+ v(xdut.xcore.xb6.xa.q4) v(xdut.xcore.xb6.xa.qb4) v(xdut.xcore.xb6.xa.q5) v(xdut.xcore.xb6.xa.qb5)
+ v(xdut.xcore.xb6.xa.q6) v(xdut.xcore.xb6.xa.qb6) v(xdut.xcore.xb6.xa.q7) v(xdut.xcore.xb6.xa.qb7)
+ v(xdut.xcore.xb6.xa.q8) v(xdut.xcore.xb6.xa.qb8) v(xdut.xcore.xb6.xa.q9) v(xdut.xcore.xb6.xa.qb9)
+ v(xdut.xcore.xb6.xa.q10) v(xdut.xcore.xb6.xa.qb10) v(xdut.xcore.xb6.xa.q11) v(xdut.xcore.xb6.xa.qb11)
+ v(xdut.xcore.xb6.xa.q12) v(xdut.xcore.xb6.xa.qb12) v(xdut.xcore.xb6.xa.q13) v(xdut.xcore.xb6.xa.qb13)
+ v(xdut.xcore.xb6.xa.q14) v(xdut.xcore.xb6.xa.qb14) v(xdut.xcore.xb6.xa.q15) v(xdut.xcore.xb6.xa.qb15)
+ v(xdut.xcore.xb7.xa.q0) v(xdut.xcore.xb7.xa.qb0) v(xdut.xcore.xb7.xa.q1) v(xdut.xcore.xb7.xa.qb1)
+ v(xdut.xcore.xb7.xa.q2) v(xdut.xcore.xb7.xa.qb2) v(xdut.xcore.xb7.xa.q3) v(xdut.xcore.xb7.xa.qb3)
+ v(xdut.xcore.xb7.xa.q4) v(xdut.xcore.xb7.xa.qb4) v(xdut.xcore.xb7.xa.q5) v(xdut.xcore.xb7.xa.qb5)
+ v(xdut.xcore.xb7.xa.q6) v(xdut.xcore.xb7.xa.qb6) v(xdut.xcore.xb7.xa.q7) v(xdut.xcore.xb7.xa.qb7)
+ v(xdut.xcore.xb7.xa.q8) v(xdut.xcore.xb7.xa.qb8) v(xdut.xcore.xb7.xa.q9) v(xdut.xcore.xb7.xa.qb9)
+ v(xdut.xcore.xb7.xa.q10) v(xdut.xcore.xb7.xa.qb10) v(xdut.xcore.xb7.xa.q11) v(xdut.xcore.xb7.xa.qb11)
+ v(xdut.xcore.xb7.xa.q12) v(xdut.xcore.xb7.xa.qb12) v(xdut.xcore.xb7.xa.q13) v(xdut.xcore.xb7.xa.qb13)
+ v(xdut.xcore.xb7.xa.q14) v(xdut.xcore.xb7.xa.qb14) v(xdut.xcore.xb7.xa.q15) v(xdut.xcore.xb7.xa.qb15)
* KLU: the sparse default takes several times longer on the ~4,000 devices of the macro
.options klu
* --- start from initial conditions (Ridge architecture, Benches: "heavy runs start from .ic").
* The DC point of the whole macro does not converge (design notes: whole-macro operating point), so
* the island and the regulator's internal nodes start at the regulator's own operating point (its
* DC point at tt, with the VDDA-related nodes following {vdda}) and every other node at 0 V. The
* core charges from the island in the first tens of ns, well before the first clock edge at 200 ns;
* the regulator then holds the island at its own value for the corner.
.param visl_ic = {0.9602 + 0*0.0357}
.ic v(xdut.visl)={visl_ic} v(xdut.xreg.xcl.1)={visl_ic} v(xdut.xreg.xdiv.xcff.1)={visl_ic}
+ v(xdut.xreg.fb)=0.606 v(xdut.xreg.gmg)=0.551 v(xdut.xreg.gs)=0.0105 v(xdut.xreg.pg)={vdda-0.639}
+ v(xdut.xreg.vrf)=0.6 v(xdut.xreg.xcf.1)=0.6 v(vref)=0.6 v(xdut.xreg.xota.d1)=0.659
+ v(xdut.xreg.xota.tail)={vdda-1.443} v(xdut.xreg.xota.nf1)={vdda-1.919} v(xdut.xreg.xota.en)={vdda}
+ v(xdut.xreg.xota.dis)=0 v(xdut.xreg.xota.xcen.1)={vdda} v(xdut.xreg.xota.xcpo.1)={vdda}
+ v(ibias)={vdda-1.188}
.tran 1n 16320n 0 5n uic
.control
* looser relative tolerance: the figures here are logic levels and averages, and it halves the
* run time (design notes: run time of the whole macro)
option reltol=1e-3
shell touch macro_t0.txt
run
shell touch macro_t1.txt
* island voltage just before each rising edge and its lowest point in the 30 ns after it
let k = 0
let vmin = 10
let droop = 0
while k < 40
  let tb = 2e-07 + k*4e-07 - 1e-9
  let ta = 2e-07 + k*4e-07 + 30e-9
  meas tran vbef find v(xdut.visl) at=$&tb
  meas tran vlow min v(xdut.visl) from=$&tb to=$&ta
  if vbef < vmin
    let vmin = vbef
  end
  if vbef - vlow > droop
    let droop = vbef - vlow
  end
  let k = k + 1
end
let visl_rise_min = vmin
let droop_mv = droop*1e3
print visl_rise_min droop_mv
* latch differential and logic levels on a 10 ns grid for the post-processing
linearize
set wr_singlescale
set wr_vecnames
option numdgt=5
let d0_0 = v(xdut.xcore.xb0.xa.q0)-v(xdut.xcore.xb0.xa.qb0)
let d0_1 = v(xdut.xcore.xb0.xa.q1)-v(xdut.xcore.xb0.xa.qb1)
let d0_2 = v(xdut.xcore.xb0.xa.q2)-v(xdut.xcore.xb0.xa.qb2)
let d0_3 = v(xdut.xcore.xb0.xa.q3)-v(xdut.xcore.xb0.xa.qb3)
let d0_4 = v(xdut.xcore.xb0.xa.q4)-v(xdut.xcore.xb0.xa.qb4)
let d0_5 = v(xdut.xcore.xb0.xa.q5)-v(xdut.xcore.xb0.xa.qb5)
let d0_6 = v(xdut.xcore.xb0.xa.q6)-v(xdut.xcore.xb0.xa.qb6)
let d0_7 = v(xdut.xcore.xb0.xa.q7)-v(xdut.xcore.xb0.xa.qb7)
let d0_8 = v(xdut.xcore.xb0.xa.q8)-v(xdut.xcore.xb0.xa.qb8)
let d0_9 = v(xdut.xcore.xb0.xa.q9)-v(xdut.xcore.xb0.xa.qb9)
let d0_10 = v(xdut.xcore.xb0.xa.q10)-v(xdut.xcore.xb0.xa.qb10)
let d0_11 = v(xdut.xcore.xb0.xa.q11)-v(xdut.xcore.xb0.xa.qb11)
let d0_12 = v(xdut.xcore.xb0.xa.q12)-v(xdut.xcore.xb0.xa.qb12)
let d0_13 = v(xdut.xcore.xb0.xa.q13)-v(xdut.xcore.xb0.xa.qb13)
let d0_14 = v(xdut.xcore.xb0.xa.q14)-v(xdut.xcore.xb0.xa.qb14)
let d0_15 = v(xdut.xcore.xb0.xa.q15)-v(xdut.xcore.xb0.xa.qb15)
let d1_0 = v(xdut.xcore.xb1.xa.q0)-v(xdut.xcore.xb1.xa.qb0)
let d1_1 = v(xdut.xcore.xb1.xa.q1)-v(xdut.xcore.xb1.xa.qb1)
let d1_2 = v(xdut.xcore.xb1.xa.q2)-v(xdut.xcore.xb1.xa.qb2)
let d1_3 = v(xdut.xcore.xb1.xa.q3)-v(xdut.xcore.xb1.xa.qb3)
let d1_4 = v(xdut.xcore.xb1.xa.q4)-v(xdut.xcore.xb1.xa.qb4)
let d1_5 = v(xdut.xcore.xb1.xa.q5)-v(xdut.xcore.xb1.xa.qb5)
let d1_6 = v(xdut.xcore.xb1.xa.q6)-v(xdut.xcore.xb1.xa.qb6)
let d1_7 = v(xdut.xcore.xb1.xa.q7)-v(xdut.xcore.xb1.xa.qb7)
let d1_8 = v(xdut.xcore.xb1.xa.q8)-v(xdut.xcore.xb1.xa.qb8)
let d1_9 = v(xdut.xcore.xb1.xa.q9)-v(xdut.xcore.xb1.xa.qb9)
let d1_10 = v(xdut.xcore.xb1.xa.q10)-v(xdut.xcore.xb1.xa.qb10)
let d1_11 = v(xdut.xcore.xb1.xa.q11)-v(xdut.xcore.xb1.xa.qb11)
let d1_12 = v(xdut.xcore.xb1.xa.q12)-v(xdut.xcore.xb1.xa.qb12)
let d1_13 = v(xdut.xcore.xb1.xa.q13)-v(xdut.xcore.xb1.xa.qb13)
let d1_14 = v(xdut.xcore.xb1.xa.q14)-v(xdut.xcore.xb1.xa.qb14)
let d1_15 = v(xdut.xcore.xb1.xa.q15)-v(xdut.xcore.xb1.xa.qb15)
let d2_0 = v(xdut.xcore.xb2.xa.q0)-v(xdut.xcore.xb2.xa.qb0)
let d2_1 = v(xdut.xcore.xb2.xa.q1)-v(xdut.xcore.xb2.xa.qb1)
let d2_2 = v(xdut.xcore.xb2.xa.q2)-v(xdut.xcore.xb2.xa.qb2)
let d2_3 = v(xdut.xcore.xb2.xa.q3)-v(xdut.xcore.xb2.xa.qb3)
let d2_4 = v(xdut.xcore.xb2.xa.q4)-v(xdut.xcore.xb2.xa.qb4)
let d2_5 = v(xdut.xcore.xb2.xa.q5)-v(xdut.xcore.xb2.xa.qb5)
let d2_6 = v(xdut.xcore.xb2.xa.q6)-v(xdut.xcore.xb2.xa.qb6)
let d2_7 = v(xdut.xcore.xb2.xa.q7)-v(xdut.xcore.xb2.xa.qb7)
let d2_8 = v(xdut.xcore.xb2.xa.q8)-v(xdut.xcore.xb2.xa.qb8)
let d2_9 = v(xdut.xcore.xb2.xa.q9)-v(xdut.xcore.xb2.xa.qb9)
let d2_10 = v(xdut.xcore.xb2.xa.q10)-v(xdut.xcore.xb2.xa.qb10)
let d2_11 = v(xdut.xcore.xb2.xa.q11)-v(xdut.xcore.xb2.xa.qb11)
let d2_12 = v(xdut.xcore.xb2.xa.q12)-v(xdut.xcore.xb2.xa.qb12)
let d2_13 = v(xdut.xcore.xb2.xa.q13)-v(xdut.xcore.xb2.xa.qb13)
let d2_14 = v(xdut.xcore.xb2.xa.q14)-v(xdut.xcore.xb2.xa.qb14)
let d2_15 = v(xdut.xcore.xb2.xa.q15)-v(xdut.xcore.xb2.xa.qb15)
let d3_0 = v(xdut.xcore.xb3.xa.q0)-v(xdut.xcore.xb3.xa.qb0)
let d3_1 = v(xdut.xcore.xb3.xa.q1)-v(xdut.xcore.xb3.xa.qb1)
let d3_2 = v(xdut.xcore.xb3.xa.q2)-v(xdut.xcore.xb3.xa.qb2)
let d3_3 = v(xdut.xcore.xb3.xa.q3)-v(xdut.xcore.xb3.xa.qb3)
let d3_4 = v(xdut.xcore.xb3.xa.q4)-v(xdut.xcore.xb3.xa.qb4)
let d3_5 = v(xdut.xcore.xb3.xa.q5)-v(xdut.xcore.xb3.xa.qb5)
let d3_6 = v(xdut.xcore.xb3.xa.q6)-v(xdut.xcore.xb3.xa.qb6)
let d3_7 = v(xdut.xcore.xb3.xa.q7)-v(xdut.xcore.xb3.xa.qb7)
let d3_8 = v(xdut.xcore.xb3.xa.q8)-v(xdut.xcore.xb3.xa.qb8)
let d3_9 = v(xdut.xcore.xb3.xa.q9)-v(xdut.xcore.xb3.xa.qb9)
let d3_10 = v(xdut.xcore.xb3.xa.q10)-v(xdut.xcore.xb3.xa.qb10)
let d3_11 = v(xdut.xcore.xb3.xa.q11)-v(xdut.xcore.xb3.xa.qb11)
let d3_12 = v(xdut.xcore.xb3.xa.q12)-v(xdut.xcore.xb3.xa.qb12)
let d3_13 = v(xdut.xcore.xb3.xa.q13)-v(xdut.xcore.xb3.xa.qb13)
let d3_14 = v(xdut.xcore.xb3.xa.q14)-v(xdut.xcore.xb3.xa.qb14)
let d3_15 = v(xdut.xcore.xb3.xa.q15)-v(xdut.xcore.xb3.xa.qb15)
let d4_0 = v(xdut.xcore.xb4.xa.q0)-v(xdut.xcore.xb4.xa.qb0)
let d4_1 = v(xdut.xcore.xb4.xa.q1)-v(xdut.xcore.xb4.xa.qb1)
let d4_2 = v(xdut.xcore.xb4.xa.q2)-v(xdut.xcore.xb4.xa.qb2)
let d4_3 = v(xdut.xcore.xb4.xa.q3)-v(xdut.xcore.xb4.xa.qb3)
let d4_4 = v(xdut.xcore.xb4.xa.q4)-v(xdut.xcore.xb4.xa.qb4)
let d4_5 = v(xdut.xcore.xb4.xa.q5)-v(xdut.xcore.xb4.xa.qb5)
let d4_6 = v(xdut.xcore.xb4.xa.q6)-v(xdut.xcore.xb4.xa.qb6)
let d4_7 = v(xdut.xcore.xb4.xa.q7)-v(xdut.xcore.xb4.xa.qb7)
let d4_8 = v(xdut.xcore.xb4.xa.q8)-v(xdut.xcore.xb4.xa.qb8)
let d4_9 = v(xdut.xcore.xb4.xa.q9)-v(xdut.xcore.xb4.xa.qb9)
let d4_10 = v(xdut.xcore.xb4.xa.q10)-v(xdut.xcore.xb4.xa.qb10)
let d4_11 = v(xdut.xcore.xb4.xa.q11)-v(xdut.xcore.xb4.xa.qb11)
let d4_12 = v(xdut.xcore.xb4.xa.q12)-v(xdut.xcore.xb4.xa.qb12)
let d4_13 = v(xdut.xcore.xb4.xa.q13)-v(xdut.xcore.xb4.xa.qb13)
let d4_14 = v(xdut.xcore.xb4.xa.q14)-v(xdut.xcore.xb4.xa.qb14)
let d4_15 = v(xdut.xcore.xb4.xa.q15)-v(xdut.xcore.xb4.xa.qb15)
let d5_0 = v(xdut.xcore.xb5.xa.q0)-v(xdut.xcore.xb5.xa.qb0)
let d5_1 = v(xdut.xcore.xb5.xa.q1)-v(xdut.xcore.xb5.xa.qb1)
let d5_2 = v(xdut.xcore.xb5.xa.q2)-v(xdut.xcore.xb5.xa.qb2)
let d5_3 = v(xdut.xcore.xb5.xa.q3)-v(xdut.xcore.xb5.xa.qb3)
let d5_4 = v(xdut.xcore.xb5.xa.q4)-v(xdut.xcore.xb5.xa.qb4)
let d5_5 = v(xdut.xcore.xb5.xa.q5)-v(xdut.xcore.xb5.xa.qb5)
let d5_6 = v(xdut.xcore.xb5.xa.q6)-v(xdut.xcore.xb5.xa.qb6)
let d5_7 = v(xdut.xcore.xb5.xa.q7)-v(xdut.xcore.xb5.xa.qb7)
let d5_8 = v(xdut.xcore.xb5.xa.q8)-v(xdut.xcore.xb5.xa.qb8)
let d5_9 = v(xdut.xcore.xb5.xa.q9)-v(xdut.xcore.xb5.xa.qb9)
let d5_10 = v(xdut.xcore.xb5.xa.q10)-v(xdut.xcore.xb5.xa.qb10)
let d5_11 = v(xdut.xcore.xb5.xa.q11)-v(xdut.xcore.xb5.xa.qb11)
let d5_12 = v(xdut.xcore.xb5.xa.q12)-v(xdut.xcore.xb5.xa.qb12)
let d5_13 = v(xdut.xcore.xb5.xa.q13)-v(xdut.xcore.xb5.xa.qb13)
let d5_14 = v(xdut.xcore.xb5.xa.q14)-v(xdut.xcore.xb5.xa.qb14)
let d5_15 = v(xdut.xcore.xb5.xa.q15)-v(xdut.xcore.xb5.xa.qb15)
let d6_0 = v(xdut.xcore.xb6.xa.q0)-v(xdut.xcore.xb6.xa.qb0)
let d6_1 = v(xdut.xcore.xb6.xa.q1)-v(xdut.xcore.xb6.xa.qb1)
let d6_2 = v(xdut.xcore.xb6.xa.q2)-v(xdut.xcore.xb6.xa.qb2)
let d6_3 = v(xdut.xcore.xb6.xa.q3)-v(xdut.xcore.xb6.xa.qb3)
let d6_4 = v(xdut.xcore.xb6.xa.q4)-v(xdut.xcore.xb6.xa.qb4)
let d6_5 = v(xdut.xcore.xb6.xa.q5)-v(xdut.xcore.xb6.xa.qb5)
let d6_6 = v(xdut.xcore.xb6.xa.q6)-v(xdut.xcore.xb6.xa.qb6)
let d6_7 = v(xdut.xcore.xb6.xa.q7)-v(xdut.xcore.xb6.xa.qb7)
let d6_8 = v(xdut.xcore.xb6.xa.q8)-v(xdut.xcore.xb6.xa.qb8)
let d6_9 = v(xdut.xcore.xb6.xa.q9)-v(xdut.xcore.xb6.xa.qb9)
let d6_10 = v(xdut.xcore.xb6.xa.q10)-v(xdut.xcore.xb6.xa.qb10)
let d6_11 = v(xdut.xcore.xb6.xa.q11)-v(xdut.xcore.xb6.xa.qb11)
let d6_12 = v(xdut.xcore.xb6.xa.q12)-v(xdut.xcore.xb6.xa.qb12)
let d6_13 = v(xdut.xcore.xb6.xa.q13)-v(xdut.xcore.xb6.xa.qb13)
let d6_14 = v(xdut.xcore.xb6.xa.q14)-v(xdut.xcore.xb6.xa.qb14)
let d6_15 = v(xdut.xcore.xb6.xa.q15)-v(xdut.xcore.xb6.xa.qb15)
let d7_0 = v(xdut.xcore.xb7.xa.q0)-v(xdut.xcore.xb7.xa.qb0)
let d7_1 = v(xdut.xcore.xb7.xa.q1)-v(xdut.xcore.xb7.xa.qb1)
let d7_2 = v(xdut.xcore.xb7.xa.q2)-v(xdut.xcore.xb7.xa.qb2)
let d7_3 = v(xdut.xcore.xb7.xa.q3)-v(xdut.xcore.xb7.xa.qb3)
let d7_4 = v(xdut.xcore.xb7.xa.q4)-v(xdut.xcore.xb7.xa.qb4)
let d7_5 = v(xdut.xcore.xb7.xa.q5)-v(xdut.xcore.xb7.xa.qb5)
let d7_6 = v(xdut.xcore.xb7.xa.q6)-v(xdut.xcore.xb7.xa.qb6)
let d7_7 = v(xdut.xcore.xb7.xa.q7)-v(xdut.xcore.xb7.xa.qb7)
let d7_8 = v(xdut.xcore.xb7.xa.q8)-v(xdut.xcore.xb7.xa.qb8)
let d7_9 = v(xdut.xcore.xb7.xa.q9)-v(xdut.xcore.xb7.xa.qb9)
let d7_10 = v(xdut.xcore.xb7.xa.q10)-v(xdut.xcore.xb7.xa.qb10)
let d7_11 = v(xdut.xcore.xb7.xa.q11)-v(xdut.xcore.xb7.xa.qb11)
let d7_12 = v(xdut.xcore.xb7.xa.q12)-v(xdut.xcore.xb7.xa.qb12)
let d7_13 = v(xdut.xcore.xb7.xa.q13)-v(xdut.xcore.xb7.xa.qb13)
let d7_14 = v(xdut.xcore.xb7.xa.q14)-v(xdut.xcore.xb7.xa.qb14)
let d7_15 = v(xdut.xcore.xb7.xa.q15)-v(xdut.xcore.xb7.xa.qb15)
wrdata macro_waves.txt v(clk) v(vdd) v(rnd) v(obs) v(xdut.visl) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(sel4) v(sel5) v(sel6) d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d0_8 d0_9 d0_10 d0_11 d0_12
+ d0_13 d0_14 d0_15 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13
+ d1_14 d1_15 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13 d2_14
+ d2_15 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 d3_15
+ d4_0 d4_1 d4_2 d4_3 d4_4 d4_5 d4_6 d4_7 d4_8 d4_9 d4_10 d4_11 d4_12 d4_13 d4_14 d4_15 d5_0
+ d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7 d5_8 d5_9 d5_10 d5_11 d5_12 d5_13 d5_14 d5_15 d6_0 d6_1
+ d6_2 d6_3 d6_4 d6_5 d6_6 d6_7 d6_8 d6_9 d6_10 d6_11 d6_12 d6_13 d6_14 d6_15 d7_0 d7_1 d7_2
+ d7_3 d7_4 d7_5 d7_6 d7_7 d7_8 d7_9 d7_10 d7_11 d7_12 d7_13 d7_14 d7_15
.endc
.end
