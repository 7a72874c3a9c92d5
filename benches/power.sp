Ridge power: 2 clocks settling + 8 measured at 2.5 MHz, island code 7
* Whole macro on transistors from its DC point with CLK low, highest island code. Power is the
* average over 8 whole periods of the current from both rails times their voltage; the VDDA and
* VDD currents are printed beside it. The island current itself (the pass device's drain current)
* is not printed yet: it needs a device probe inside the regulator.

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

* --- island code 7: static TRIM levels through 1 kohm
vtrim0 trim0_s 0 {vdd}
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 {vdd}
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 {vdd}
rtrim2 trim2_s trim2 1k

* --- observe select, static: latch 0
vsel0 sel0_s 0 0
rsel0 sel0_s sel0 1k
vsel1 sel1_s 0 0
rsel1 sel1_s sel1 1k
vsel2 sel2_s 0 0
rsel2 sel2_s sel2 1k
vsel3 sel3_s 0 0
rsel3 sel3_s sel3 1k
vsel4 sel4_s 0 0
rsel4 sel4_s sel4 1k
vsel5 sel5_s 0 0
rsel5 sel5_s sel5 1k
vsel6 sel6_s 0 0
rsel6 sel6_s sel6 1k

* --- the macro; RND and OBS each load a flip-flop D pin of the counter plus wire (estimate)
xdut vdda vdd 0 clk vref ibias trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 rnd obs ridge_top
crnd rnd 0 10f                 ; estimated load: counter D pin and ~50 um of wire
cobs obs 0 10f                 ; estimated load: counter D pin and ~50 um of wire

* --- integration pacing (bench only, carries no current): a breakpoint every 40 ps for the
* 4 ns in which the latches regenerate. An implicit integrator taking steps much longer than
* the latch time constant (~100 ps) damps the growth from the metastable point and would hold
* a latch near it for far longer than the circuit does.
vpace pace 0 pwl(0 0 200.500n 0 200.540n 0 200.580n 0 200.620n 0 200.660n 0 200.700n 0 200.740n 0
+ 200.780n 0 200.820n 0 200.860n 0 200.900n 0 200.940n 0 200.980n 0 201.020n 0 201.060n 0 201.100n 0
+ 201.140n 0 201.180n 0 201.220n 0 201.260n 0 201.300n 0 201.340n 0 201.380n 0 201.420n 0 201.460n 0
+ 201.500n 0 201.540n 0 201.580n 0 201.620n 0 201.660n 0 201.700n 0 201.740n 0 201.780n 0 201.820n 0
+ 201.860n 0 201.900n 0 201.940n 0 201.980n 0 202.020n 0 202.060n 0 202.100n 0 202.140n 0 202.180n 0
+ 202.220n 0 202.260n 0 202.300n 0 202.340n 0 202.380n 0 202.420n 0 202.460n 0 202.500n 0 202.540n 0
+ 202.580n 0 202.620n 0 202.660n 0 202.700n 0 202.740n 0 202.780n 0 202.820n 0 202.860n 0 202.900n 0
+ 202.940n 0 202.980n 0 203.020n 0 203.060n 0 203.100n 0 203.140n 0 203.180n 0 203.220n 0 203.260n 0
+ 203.300n 0 203.340n 0 203.380n 0 203.420n 0 203.460n 0 203.500n 0 203.540n 0 203.580n 0 203.620n 0
+ 203.660n 0 203.700n 0 203.740n 0 203.780n 0 203.820n 0 203.860n 0 203.900n 0 203.940n 0 203.980n 0
+ 204.020n 0 204.060n 0 204.100n 0 204.140n 0 204.180n 0 204.220n 0 204.260n 0 204.300n 0 204.340n 0
+ 204.380n 0 204.420n 0 204.460n 0 204.500n 0 600.500n 0 600.540n 0 600.580n 0 600.620n 0 600.660n 0
+ 600.700n 0 600.740n 0 600.780n 0 600.820n 0 600.860n 0 600.900n 0 600.940n 0 600.980n 0 601.020n 0
+ 601.060n 0 601.100n 0 601.140n 0 601.180n 0 601.220n 0 601.260n 0 601.300n 0 601.340n 0 601.380n 0
+ 601.420n 0 601.460n 0 601.500n 0 601.540n 0 601.580n 0 601.620n 0 601.660n 0 601.700n 0 601.740n 0
+ 601.780n 0 601.820n 0 601.860n 0 601.900n 0 601.940n 0 601.980n 0 602.020n 0 602.060n 0 602.100n 0
+ 602.140n 0 602.180n 0 602.220n 0 602.260n 0 602.300n 0 602.340n 0 602.380n 0 602.420n 0 602.460n 0
+ 602.500n 0 602.540n 0 602.580n 0 602.620n 0 602.660n 0 602.700n 0 602.740n 0 602.780n 0 602.820n 0
+ 602.860n 0 602.900n 0 602.940n 0 602.980n 0 603.020n 0 603.060n 0 603.100n 0 603.140n 0 603.180n 0
+ 603.220n 0 603.260n 0 603.300n 0 603.340n 0 603.380n 0 603.420n 0 603.460n 0 603.500n 0 603.540n 0
+ 603.580n 0 603.620n 0 603.660n 0 603.700n 0 603.740n 0 603.780n 0 603.820n 0 603.860n 0 603.900n 0
+ 603.940n 0 603.980n 0 604.020n 0 604.060n 0 604.100n 0 604.140n 0 604.180n 0 604.220n 0 604.260n 0
+ 604.300n 0 604.340n 0 604.380n 0 604.420n 0 604.460n 0 604.500n 0 1000.500n 0 1000.540n 0 1000.580n 0
+ 1000.620n 0 1000.660n 0 1000.700n 0 1000.740n 0 1000.780n 0 1000.820n 0 1000.860n 0 1000.900n 0
+ 1000.940n 0 1000.980n 0 1001.020n 0 1001.060n 0 1001.100n 0 1001.140n 0 1001.180n 0 1001.220n 0
+ 1001.260n 0 1001.300n 0 1001.340n 0 1001.380n 0 1001.420n 0 1001.460n 0 1001.500n 0 1001.540n 0
+ 1001.580n 0 1001.620n 0 1001.660n 0 1001.700n 0 1001.740n 0 1001.780n 0 1001.820n 0 1001.860n 0
+ 1001.900n 0 1001.940n 0 1001.980n 0 1002.020n 0 1002.060n 0 1002.100n 0 1002.140n 0 1002.180n 0
+ 1002.220n 0 1002.260n 0 1002.300n 0 1002.340n 0 1002.380n 0 1002.420n 0 1002.460n 0 1002.500n 0
+ 1002.540n 0 1002.580n 0 1002.620n 0 1002.660n 0 1002.700n 0 1002.740n 0 1002.780n 0 1002.820n 0
+ 1002.860n 0 1002.900n 0 1002.940n 0 1002.980n 0 1003.020n 0 1003.060n 0 1003.100n 0 1003.140n 0
+ 1003.180n 0 1003.220n 0 1003.260n 0 1003.300n 0 1003.340n 0 1003.380n 0 1003.420n 0 1003.460n 0
+ 1003.500n 0 1003.540n 0 1003.580n 0 1003.620n 0 1003.660n 0 1003.700n 0 1003.740n 0 1003.780n 0
+ 1003.820n 0 1003.860n 0 1003.900n 0 1003.940n 0 1003.980n 0 1004.020n 0 1004.060n 0 1004.100n 0
+ 1004.140n 0 1004.180n 0 1004.220n 0 1004.260n 0 1004.300n 0 1004.340n 0 1004.380n 0 1004.420n 0
+ 1004.460n 0 1004.500n 0 1400.500n 0 1400.540n 0 1400.580n 0 1400.620n 0 1400.660n 0 1400.700n 0
+ 1400.740n 0 1400.780n 0 1400.820n 0 1400.860n 0 1400.900n 0 1400.940n 0 1400.980n 0 1401.020n 0
+ 1401.060n 0 1401.100n 0 1401.140n 0 1401.180n 0 1401.220n 0 1401.260n 0 1401.300n 0 1401.340n 0
+ 1401.380n 0 1401.420n 0 1401.460n 0 1401.500n 0 1401.540n 0 1401.580n 0 1401.620n 0 1401.660n 0
+ 1401.700n 0 1401.740n 0 1401.780n 0 1401.820n 0 1401.860n 0 1401.900n 0 1401.940n 0 1401.980n 0
+ 1402.020n 0 1402.060n 0 1402.100n 0 1402.140n 0 1402.180n 0 1402.220n 0 1402.260n 0 1402.300n 0
+ 1402.340n 0 1402.380n 0 1402.420n 0 1402.460n 0 1402.500n 0 1402.540n 0 1402.580n 0 1402.620n 0
+ 1402.660n 0 1402.700n 0 1402.740n 0 1402.780n 0 1402.820n 0 1402.860n 0 1402.900n 0 1402.940n 0
+ 1402.980n 0 1403.020n 0 1403.060n 0 1403.100n 0 1403.140n 0 1403.180n 0 1403.220n 0 1403.260n 0
+ 1403.300n 0 1403.340n 0 1403.380n 0 1403.420n 0 1403.460n 0 1403.500n 0 1403.540n 0 1403.580n 0
+ 1403.620n 0 1403.660n 0 1403.700n 0 1403.740n 0 1403.780n 0 1403.820n 0 1403.860n 0 1403.900n 0
+ 1403.940n 0 1403.980n 0 1404.020n 0 1404.060n 0 1404.100n 0 1404.140n 0 1404.180n 0 1404.220n 0
+ 1404.260n 0 1404.300n 0 1404.340n 0 1404.380n 0 1404.420n 0 1404.460n 0 1404.500n 0 1800.500n 0
+ 1800.540n 0 1800.580n 0 1800.620n 0 1800.660n 0 1800.700n 0 1800.740n 0 1800.780n 0 1800.820n 0
+ 1800.860n 0 1800.900n 0 1800.940n 0 1800.980n 0 1801.020n 0 1801.060n 0 1801.100n 0 1801.140n 0
+ 1801.180n 0 1801.220n 0 1801.260n 0 1801.300n 0 1801.340n 0 1801.380n 0 1801.420n 0 1801.460n 0
+ 1801.500n 0 1801.540n 0 1801.580n 0 1801.620n 0 1801.660n 0 1801.700n 0 1801.740n 0 1801.780n 0
+ 1801.820n 0 1801.860n 0 1801.900n 0 1801.940n 0 1801.980n 0 1802.020n 0 1802.060n 0 1802.100n 0
+ 1802.140n 0 1802.180n 0 1802.220n 0 1802.260n 0 1802.300n 0 1802.340n 0 1802.380n 0 1802.420n 0
+ 1802.460n 0 1802.500n 0 1802.540n 0 1802.580n 0 1802.620n 0 1802.660n 0 1802.700n 0 1802.740n 0
+ 1802.780n 0 1802.820n 0 1802.860n 0 1802.900n 0 1802.940n 0 1802.980n 0 1803.020n 0 1803.060n 0
+ 1803.100n 0 1803.140n 0 1803.180n 0 1803.220n 0 1803.260n 0 1803.300n 0 1803.340n 0 1803.380n 0
+ 1803.420n 0 1803.460n 0 1803.500n 0 1803.540n 0 1803.580n 0 1803.620n 0 1803.660n 0 1803.700n 0
+ 1803.740n 0 1803.780n 0 1803.820n 0 1803.860n 0 1803.900n 0 1803.940n 0 1803.980n 0 1804.020n 0
+ 1804.060n 0 1804.100n 0 1804.140n 0 1804.180n 0 1804.220n 0 1804.260n 0 1804.300n 0 1804.340n 0
+ 1804.380n 0 1804.420n 0 1804.460n 0 1804.500n 0 2200.500n 0 2200.540n 0 2200.580n 0 2200.620n 0
+ 2200.660n 0 2200.700n 0 2200.740n 0 2200.780n 0 2200.820n 0 2200.860n 0 2200.900n 0 2200.940n 0
+ 2200.980n 0 2201.020n 0 2201.060n 0 2201.100n 0 2201.140n 0 2201.180n 0 2201.220n 0 2201.260n 0
+ 2201.300n 0 2201.340n 0 2201.380n 0 2201.420n 0 2201.460n 0 2201.500n 0 2201.540n 0 2201.580n 0
+ 2201.620n 0 2201.660n 0 2201.700n 0 2201.740n 0 2201.780n 0 2201.820n 0 2201.860n 0 2201.900n 0
+ 2201.940n 0 2201.980n 0 2202.020n 0 2202.060n 0 2202.100n 0 2202.140n 0 2202.180n 0 2202.220n 0
+ 2202.260n 0 2202.300n 0 2202.340n 0 2202.380n 0 2202.420n 0 2202.460n 0 2202.500n 0 2202.540n 0
+ 2202.580n 0 2202.620n 0 2202.660n 0 2202.700n 0 2202.740n 0 2202.780n 0 2202.820n 0 2202.860n 0
+ 2202.900n 0 2202.940n 0 2202.980n 0 2203.020n 0 2203.060n 0 2203.100n 0 2203.140n 0 2203.180n 0
+ 2203.220n 0 2203.260n 0 2203.300n 0 2203.340n 0 2203.380n 0 2203.420n 0 2203.460n 0 2203.500n 0
+ 2203.540n 0 2203.580n 0 2203.620n 0 2203.660n 0 2203.700n 0 2203.740n 0 2203.780n 0 2203.820n 0
+ 2203.860n 0 2203.900n 0 2203.940n 0 2203.980n 0 2204.020n 0 2204.060n 0 2204.100n 0 2204.140n 0
+ 2204.180n 0 2204.220n 0 2204.260n 0 2204.300n 0 2204.340n 0 2204.380n 0 2204.420n 0 2204.460n 0
+ 2204.500n 0 2600.500n 0 2600.540n 0 2600.580n 0 2600.620n 0 2600.660n 0 2600.700n 0 2600.740n 0
+ 2600.780n 0 2600.820n 0 2600.860n 0 2600.900n 0 2600.940n 0 2600.980n 0 2601.020n 0 2601.060n 0
+ 2601.100n 0 2601.140n 0 2601.180n 0 2601.220n 0 2601.260n 0 2601.300n 0 2601.340n 0 2601.380n 0
+ 2601.420n 0 2601.460n 0 2601.500n 0 2601.540n 0 2601.580n 0 2601.620n 0 2601.660n 0 2601.700n 0
+ 2601.740n 0 2601.780n 0 2601.820n 0 2601.860n 0 2601.900n 0 2601.940n 0 2601.980n 0 2602.020n 0
+ 2602.060n 0 2602.100n 0 2602.140n 0 2602.180n 0 2602.220n 0 2602.260n 0 2602.300n 0 2602.340n 0
+ 2602.380n 0 2602.420n 0 2602.460n 0 2602.500n 0 2602.540n 0 2602.580n 0 2602.620n 0 2602.660n 0
+ 2602.700n 0 2602.740n 0 2602.780n 0 2602.820n 0 2602.860n 0 2602.900n 0 2602.940n 0 2602.980n 0
+ 2603.020n 0 2603.060n 0 2603.100n 0 2603.140n 0 2603.180n 0 2603.220n 0 2603.260n 0 2603.300n 0
+ 2603.340n 0 2603.380n 0 2603.420n 0 2603.460n 0 2603.500n 0 2603.540n 0 2603.580n 0 2603.620n 0
+ 2603.660n 0 2603.700n 0 2603.740n 0 2603.780n 0 2603.820n 0 2603.860n 0 2603.900n 0 2603.940n 0
+ 2603.980n 0 2604.020n 0 2604.060n 0 2604.100n 0 2604.140n 0 2604.180n 0 2604.220n 0 2604.260n 0
+ 2604.300n 0 2604.340n 0 2604.380n 0 2604.420n 0 2604.460n 0 2604.500n 0 3000.500n 0 3000.540n 0
+ 3000.580n 0 3000.620n 0 3000.660n 0 3000.700n 0 3000.740n 0 3000.780n 0 3000.820n 0 3000.860n 0
+ 3000.900n 0 3000.940n 0 3000.980n 0 3001.020n 0 3001.060n 0 3001.100n 0 3001.140n 0 3001.180n 0
+ 3001.220n 0 3001.260n 0 3001.300n 0 3001.340n 0 3001.380n 0 3001.420n 0 3001.460n 0 3001.500n 0
+ 3001.540n 0 3001.580n 0 3001.620n 0 3001.660n 0 3001.700n 0 3001.740n 0 3001.780n 0 3001.820n 0
+ 3001.860n 0 3001.900n 0 3001.940n 0 3001.980n 0 3002.020n 0 3002.060n 0 3002.100n 0 3002.140n 0
+ 3002.180n 0 3002.220n 0 3002.260n 0 3002.300n 0 3002.340n 0 3002.380n 0 3002.420n 0 3002.460n 0
+ 3002.500n 0 3002.540n 0 3002.580n 0 3002.620n 0 3002.660n 0 3002.700n 0 3002.740n 0 3002.780n 0
+ 3002.820n 0 3002.860n 0 3002.900n 0 3002.940n 0 3002.980n 0 3003.020n 0 3003.060n 0 3003.100n 0
+ 3003.140n 0 3003.180n 0 3003.220n 0 3003.260n 0 3003.300n 0 3003.340n 0 3003.380n 0 3003.420n 0
+ 3003.460n 0 3003.500n 0 3003.540n 0 3003.580n 0 3003.620n 0 3003.660n 0 3003.700n 0 3003.740n 0
+ 3003.780n 0 3003.820n 0 3003.860n 0 3003.900n 0 3003.940n 0 3003.980n 0 3004.020n 0 3004.060n 0
+ 3004.100n 0 3004.140n 0 3004.180n 0 3004.220n 0 3004.260n 0 3004.300n 0 3004.340n 0 3004.380n 0
+ 3004.420n 0 3004.460n 0 3004.500n 0 3400.500n 0 3400.540n 0 3400.580n 0 3400.620n 0 3400.660n 0
+ 3400.700n 0 3400.740n 0 3400.780n 0 3400.820n 0 3400.860n 0 3400.900n 0 3400.940n 0 3400.980n 0
+ 3401.020n 0 3401.060n 0 3401.100n 0 3401.140n 0 3401.180n 0 3401.220n 0 3401.260n 0 3401.300n 0
+ 3401.340n 0 3401.380n 0 3401.420n 0 3401.460n 0 3401.500n 0 3401.540n 0 3401.580n 0 3401.620n 0
+ 3401.660n 0 3401.700n 0 3401.740n 0 3401.780n 0 3401.820n 0 3401.860n 0 3401.900n 0 3401.940n 0
+ 3401.980n 0 3402.020n 0 3402.060n 0 3402.100n 0 3402.140n 0 3402.180n 0 3402.220n 0 3402.260n 0
+ 3402.300n 0 3402.340n 0 3402.380n 0 3402.420n 0 3402.460n 0 3402.500n 0 3402.540n 0 3402.580n 0
+ 3402.620n 0 3402.660n 0 3402.700n 0 3402.740n 0 3402.780n 0 3402.820n 0 3402.860n 0 3402.900n 0
+ 3402.940n 0 3402.980n 0 3403.020n 0 3403.060n 0 3403.100n 0 3403.140n 0 3403.180n 0 3403.220n 0
+ 3403.260n 0 3403.300n 0 3403.340n 0 3403.380n 0 3403.420n 0 3403.460n 0 3403.500n 0 3403.540n 0
+ 3403.580n 0 3403.620n 0 3403.660n 0 3403.700n 0 3403.740n 0 3403.780n 0 3403.820n 0 3403.860n 0
+ 3403.900n 0 3403.940n 0 3403.980n 0 3404.020n 0 3404.060n 0 3404.100n 0 3404.140n 0 3404.180n 0
+ 3404.220n 0 3404.260n 0 3404.300n 0 3404.340n 0 3404.380n 0 3404.420n 0 3404.460n 0 3404.500n 0
+ 3800.500n 0 3800.540n 0 3800.580n 0 3800.620n 0 3800.660n 0 3800.700n 0 3800.740n 0 3800.780n 0
+ 3800.820n 0 3800.860n 0 3800.900n 0 3800.940n 0 3800.980n 0 3801.020n 0 3801.060n 0 3801.100n 0
+ 3801.140n 0 3801.180n 0 3801.220n 0 3801.260n 0 3801.300n 0 3801.340n 0 3801.380n 0 3801.420n 0
+ 3801.460n 0 3801.500n 0 3801.540n 0 3801.580n 0 3801.620n 0 3801.660n 0 3801.700n 0 3801.740n 0
+ 3801.780n 0 3801.820n 0 3801.860n 0 3801.900n 0 3801.940n 0 3801.980n 0 3802.020n 0 3802.060n 0
+ 3802.100n 0 3802.140n 0 3802.180n 0 3802.220n 0 3802.260n 0 3802.300n 0 3802.340n 0 3802.380n 0
+ 3802.420n 0 3802.460n 0 3802.500n 0 3802.540n 0 3802.580n 0 3802.620n 0 3802.660n 0 3802.700n 0
+ 3802.740n 0 3802.780n 0 3802.820n 0 3802.860n 0 3802.900n 0 3802.940n 0 3802.980n 0 3803.020n 0
+ 3803.060n 0 3803.100n 0 3803.140n 0 3803.180n 0 3803.220n 0 3803.260n 0 3803.300n 0 3803.340n 0
+ 3803.380n 0 3803.420n 0 3803.460n 0 3803.500n 0 3803.540n 0 3803.580n 0 3803.620n 0 3803.660n 0
+ 3803.700n 0 3803.740n 0 3803.780n 0 3803.820n 0 3803.860n 0 3803.900n 0 3803.940n 0 3803.980n 0
+ 3804.020n 0 3804.060n 0 3804.100n 0 3804.140n 0 3804.180n 0 3804.220n 0 3804.260n 0 3804.300n 0
+ 3804.340n 0 3804.380n 0 3804.420n 0 3804.460n 0 3804.500n 0)
rpace pace 0 1meg

.save v(xdut.visl) i(vvdda) i(vvdd)
* KLU: the sparse default takes several times longer on the ~4,000 devices of the macro
.options klu
.tran 10n 4020n 0 5n
.control
run
meas tran idda avg i(vvdda) from=8e-07 to=4e-06
meas tran iddc avg i(vvdd) from=8e-07 to=4e-06
meas tran vda avg v(vdda) from=8e-07 to=4e-06
meas tran vdc avg v(vdd) from=8e-07 to=4e-06
meas tran visl_avg avg v(xdut.visl) from=8e-07 to=4e-06
let vdda_ua = -idda*1e6
let vdd_ua = -iddc*1e6
let power_uw = (-idda*vda - iddc*vdc)*1e6
print power_uw vdda_ua vdd_ua visl_avg
.endc
.end
