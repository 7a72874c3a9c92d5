Ridge power: 2 clocks settling + 8 measured at 2.5 MHz, island code 7
* Whole macro on transistors from initial conditions with CLK low, highest island code. Power is the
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

* --- integration pacing (bench only, carries no current): a breakpoint every 80 ps for the
* 2 ns in which the latches regenerate after each rising edge (about 20 time constants at ss,
* -20 C), and for the 3 ns of the reset that follows each falling edge. An implicit integrator taking
* steps much longer than the latch time constant (~100 ps) damps the growth from the metastable
* point and would hold a latch near it for far longer than the circuit does; and a long step across
* the reset of 128 latches left Newton without convergence ("timestep too small", design notes).
vpace pace 0 pwl(0 0 200.50n 0 200.58n 0 200.66n 0 200.74n 0 200.82n 0 200.90n 0 200.98n 0 201.06n 0
+ 201.14n 0 201.22n 0 201.30n 0 201.38n 0 201.46n 0 201.54n 0 201.62n 0 201.70n 0 201.78n 0 201.86n 0
+ 201.94n 0 202.02n 0 202.10n 0 202.18n 0 202.26n 0 202.34n 0 202.42n 0 202.50n 0 400.50n 0 400.58n 0
+ 400.66n 0 400.74n 0 400.82n 0 400.90n 0 400.98n 0 401.06n 0 401.14n 0 401.22n 0 401.30n 0 401.38n 0
+ 401.46n 0 401.54n 0 401.62n 0 401.70n 0 401.78n 0 401.86n 0 401.94n 0 402.02n 0 402.10n 0 402.18n 0
+ 402.26n 0 402.34n 0 402.42n 0 402.50n 0 402.58n 0 402.66n 0 402.74n 0 402.82n 0 402.90n 0 402.98n 0
+ 403.06n 0 403.14n 0 403.22n 0 403.30n 0 403.38n 0 403.46n 0 600.50n 0 600.58n 0 600.66n 0 600.74n 0
+ 600.82n 0 600.90n 0 600.98n 0 601.06n 0 601.14n 0 601.22n 0 601.30n 0 601.38n 0 601.46n 0 601.54n 0
+ 601.62n 0 601.70n 0 601.78n 0 601.86n 0 601.94n 0 602.02n 0 602.10n 0 602.18n 0 602.26n 0 602.34n 0
+ 602.42n 0 602.50n 0 800.50n 0 800.58n 0 800.66n 0 800.74n 0 800.82n 0 800.90n 0 800.98n 0 801.06n 0
+ 801.14n 0 801.22n 0 801.30n 0 801.38n 0 801.46n 0 801.54n 0 801.62n 0 801.70n 0 801.78n 0 801.86n 0
+ 801.94n 0 802.02n 0 802.10n 0 802.18n 0 802.26n 0 802.34n 0 802.42n 0 802.50n 0 802.58n 0 802.66n 0
+ 802.74n 0 802.82n 0 802.90n 0 802.98n 0 803.06n 0 803.14n 0 803.22n 0 803.30n 0 803.38n 0 803.46n 0
+ 1000.50n 0 1000.58n 0 1000.66n 0 1000.74n 0 1000.82n 0 1000.90n 0 1000.98n 0 1001.06n 0 1001.14n 0
+ 1001.22n 0 1001.30n 0 1001.38n 0 1001.46n 0 1001.54n 0 1001.62n 0 1001.70n 0 1001.78n 0 1001.86n 0
+ 1001.94n 0 1002.02n 0 1002.10n 0 1002.18n 0 1002.26n 0 1002.34n 0 1002.42n 0 1002.50n 0 1200.50n 0
+ 1200.58n 0 1200.66n 0 1200.74n 0 1200.82n 0 1200.90n 0 1200.98n 0 1201.06n 0 1201.14n 0 1201.22n 0
+ 1201.30n 0 1201.38n 0 1201.46n 0 1201.54n 0 1201.62n 0 1201.70n 0 1201.78n 0 1201.86n 0 1201.94n 0
+ 1202.02n 0 1202.10n 0 1202.18n 0 1202.26n 0 1202.34n 0 1202.42n 0 1202.50n 0 1202.58n 0 1202.66n 0
+ 1202.74n 0 1202.82n 0 1202.90n 0 1202.98n 0 1203.06n 0 1203.14n 0 1203.22n 0 1203.30n 0 1203.38n 0
+ 1203.46n 0 1400.50n 0 1400.58n 0 1400.66n 0 1400.74n 0 1400.82n 0 1400.90n 0 1400.98n 0 1401.06n 0
+ 1401.14n 0 1401.22n 0 1401.30n 0 1401.38n 0 1401.46n 0 1401.54n 0 1401.62n 0 1401.70n 0 1401.78n 0
+ 1401.86n 0 1401.94n 0 1402.02n 0 1402.10n 0 1402.18n 0 1402.26n 0 1402.34n 0 1402.42n 0 1402.50n 0
+ 1600.50n 0 1600.58n 0 1600.66n 0 1600.74n 0 1600.82n 0 1600.90n 0 1600.98n 0 1601.06n 0 1601.14n 0
+ 1601.22n 0 1601.30n 0 1601.38n 0 1601.46n 0 1601.54n 0 1601.62n 0 1601.70n 0 1601.78n 0 1601.86n 0
+ 1601.94n 0 1602.02n 0 1602.10n 0 1602.18n 0 1602.26n 0 1602.34n 0 1602.42n 0 1602.50n 0 1602.58n 0
+ 1602.66n 0 1602.74n 0 1602.82n 0 1602.90n 0 1602.98n 0 1603.06n 0 1603.14n 0 1603.22n 0 1603.30n 0
+ 1603.38n 0 1603.46n 0 1800.50n 0 1800.58n 0 1800.66n 0 1800.74n 0 1800.82n 0 1800.90n 0 1800.98n 0
+ 1801.06n 0 1801.14n 0 1801.22n 0 1801.30n 0 1801.38n 0 1801.46n 0 1801.54n 0 1801.62n 0 1801.70n 0
+ 1801.78n 0 1801.86n 0 1801.94n 0 1802.02n 0 1802.10n 0 1802.18n 0 1802.26n 0 1802.34n 0 1802.42n 0
+ 1802.50n 0 2000.50n 0 2000.58n 0 2000.66n 0 2000.74n 0 2000.82n 0 2000.90n 0 2000.98n 0 2001.06n 0
+ 2001.14n 0 2001.22n 0 2001.30n 0 2001.38n 0 2001.46n 0 2001.54n 0 2001.62n 0 2001.70n 0 2001.78n 0
+ 2001.86n 0 2001.94n 0 2002.02n 0 2002.10n 0 2002.18n 0 2002.26n 0 2002.34n 0 2002.42n 0 2002.50n 0
+ 2002.58n 0 2002.66n 0 2002.74n 0 2002.82n 0 2002.90n 0 2002.98n 0 2003.06n 0 2003.14n 0 2003.22n 0
+ 2003.30n 0 2003.38n 0 2003.46n 0 2200.50n 0 2200.58n 0 2200.66n 0 2200.74n 0 2200.82n 0 2200.90n 0
+ 2200.98n 0 2201.06n 0 2201.14n 0 2201.22n 0 2201.30n 0 2201.38n 0 2201.46n 0 2201.54n 0 2201.62n 0
+ 2201.70n 0 2201.78n 0 2201.86n 0 2201.94n 0 2202.02n 0 2202.10n 0 2202.18n 0 2202.26n 0 2202.34n 0
+ 2202.42n 0 2202.50n 0 2400.50n 0 2400.58n 0 2400.66n 0 2400.74n 0 2400.82n 0 2400.90n 0 2400.98n 0
+ 2401.06n 0 2401.14n 0 2401.22n 0 2401.30n 0 2401.38n 0 2401.46n 0 2401.54n 0 2401.62n 0 2401.70n 0
+ 2401.78n 0 2401.86n 0 2401.94n 0 2402.02n 0 2402.10n 0 2402.18n 0 2402.26n 0 2402.34n 0 2402.42n 0
+ 2402.50n 0 2402.58n 0 2402.66n 0 2402.74n 0 2402.82n 0 2402.90n 0 2402.98n 0 2403.06n 0 2403.14n 0
+ 2403.22n 0 2403.30n 0 2403.38n 0 2403.46n 0 2600.50n 0 2600.58n 0 2600.66n 0 2600.74n 0 2600.82n 0
+ 2600.90n 0 2600.98n 0 2601.06n 0 2601.14n 0 2601.22n 0 2601.30n 0 2601.38n 0 2601.46n 0 2601.54n 0
+ 2601.62n 0 2601.70n 0 2601.78n 0 2601.86n 0 2601.94n 0 2602.02n 0 2602.10n 0 2602.18n 0 2602.26n 0
+ 2602.34n 0 2602.42n 0 2602.50n 0 2800.50n 0 2800.58n 0 2800.66n 0 2800.74n 0 2800.82n 0 2800.90n 0
+ 2800.98n 0 2801.06n 0 2801.14n 0 2801.22n 0 2801.30n 0 2801.38n 0 2801.46n 0 2801.54n 0 2801.62n 0
+ 2801.70n 0 2801.78n 0 2801.86n 0 2801.94n 0 2802.02n 0 2802.10n 0 2802.18n 0 2802.26n 0 2802.34n 0
+ 2802.42n 0 2802.50n 0 2802.58n 0 2802.66n 0 2802.74n 0 2802.82n 0 2802.90n 0 2802.98n 0 2803.06n 0
+ 2803.14n 0 2803.22n 0 2803.30n 0 2803.38n 0 2803.46n 0 3000.50n 0 3000.58n 0 3000.66n 0 3000.74n 0
+ 3000.82n 0 3000.90n 0 3000.98n 0 3001.06n 0 3001.14n 0 3001.22n 0 3001.30n 0 3001.38n 0 3001.46n 0
+ 3001.54n 0 3001.62n 0 3001.70n 0 3001.78n 0 3001.86n 0 3001.94n 0 3002.02n 0 3002.10n 0 3002.18n 0
+ 3002.26n 0 3002.34n 0 3002.42n 0 3002.50n 0 3200.50n 0 3200.58n 0 3200.66n 0 3200.74n 0 3200.82n 0
+ 3200.90n 0 3200.98n 0 3201.06n 0 3201.14n 0 3201.22n 0 3201.30n 0 3201.38n 0 3201.46n 0 3201.54n 0
+ 3201.62n 0 3201.70n 0 3201.78n 0 3201.86n 0 3201.94n 0 3202.02n 0 3202.10n 0 3202.18n 0 3202.26n 0
+ 3202.34n 0 3202.42n 0 3202.50n 0 3202.58n 0 3202.66n 0 3202.74n 0 3202.82n 0 3202.90n 0 3202.98n 0
+ 3203.06n 0 3203.14n 0 3203.22n 0 3203.30n 0 3203.38n 0 3203.46n 0 3400.50n 0 3400.58n 0 3400.66n 0
+ 3400.74n 0 3400.82n 0 3400.90n 0 3400.98n 0 3401.06n 0 3401.14n 0 3401.22n 0 3401.30n 0 3401.38n 0
+ 3401.46n 0 3401.54n 0 3401.62n 0 3401.70n 0 3401.78n 0 3401.86n 0 3401.94n 0 3402.02n 0 3402.10n 0
+ 3402.18n 0 3402.26n 0 3402.34n 0 3402.42n 0 3402.50n 0 3600.50n 0 3600.58n 0 3600.66n 0 3600.74n 0
+ 3600.82n 0 3600.90n 0 3600.98n 0 3601.06n 0 3601.14n 0 3601.22n 0 3601.30n 0 3601.38n 0 3601.46n 0
+ 3601.54n 0 3601.62n 0 3601.70n 0 3601.78n 0 3601.86n 0 3601.94n 0 3602.02n 0 3602.10n 0 3602.18n 0
+ 3602.26n 0 3602.34n 0 3602.42n 0 3602.50n 0 3602.58n 0 3602.66n 0 3602.74n 0 3602.82n 0 3602.90n 0
+ 3602.98n 0 3603.06n 0 3603.14n 0 3603.22n 0 3603.30n 0 3603.38n 0 3603.46n 0 3800.50n 0 3800.58n 0
+ 3800.66n 0 3800.74n 0 3800.82n 0 3800.90n 0 3800.98n 0 3801.06n 0 3801.14n 0 3801.22n 0 3801.30n 0
+ 3801.38n 0 3801.46n 0 3801.54n 0 3801.62n 0 3801.70n 0 3801.78n 0 3801.86n 0 3801.94n 0 3802.02n 0
+ 3802.10n 0 3802.18n 0 3802.26n 0 3802.34n 0 3802.42n 0 3802.50n 0 4000.50n 0 4000.58n 0 4000.66n 0
+ 4000.74n 0 4000.82n 0 4000.90n 0 4000.98n 0 4001.06n 0 4001.14n 0 4001.22n 0 4001.30n 0 4001.38n 0
+ 4001.46n 0 4001.54n 0 4001.62n 0 4001.70n 0 4001.78n 0 4001.86n 0 4001.94n 0 4002.02n 0 4002.10n 0
+ 4002.18n 0 4002.26n 0 4002.34n 0 4002.42n 0 4002.50n 0 4002.58n 0 4002.66n 0 4002.74n 0 4002.82n 0
+ 4002.90n 0 4002.98n 0 4003.06n 0 4003.14n 0 4003.22n 0 4003.30n 0 4003.38n 0 4003.46n 0)
rpace pace 0 1meg

.save v(xdut.visl) i(vvdda) i(vvdd) v(vdda) v(vdd)
* KLU: the sparse default takes several times longer on the ~6,000 transistors of the macro
.options klu
* --- start from initial conditions (Ridge architecture, Benches: "heavy runs start from .ic").
* The DC point of the whole macro does not converge (design notes: whole-macro operating point), so
* the island and the regulator's internal nodes start at the regulator's own operating point (its
* DC point at tt, with the VDDA-related nodes following {vdda}) and every other node at 0 V. The
* core charges from the island in the first tens of ns, well before the first clock edge at 200 ns;
* the regulator then holds the island at its own value for the corner.
.param visl_ic = {0.9602 + 7*0.0357}
.ic v(xdut.visl)={visl_ic} v(xdut.xreg.xcl.1)={visl_ic} v(xdut.xreg.xdiv.xcff.1)={visl_ic}
+ v(xdut.xreg.fb)=0.606 v(xdut.xreg.gmg)=0.551 v(xdut.xreg.gs)=0.0105 v(xdut.xreg.pg)={vdda-0.639}
+ v(xdut.xreg.vrf)=0.6 v(xdut.xreg.xcf.1)=0.6 v(vref)=0.6 v(xdut.xreg.xota.d1)=0.659
+ v(xdut.xreg.xota.tail)={vdda-1.443} v(xdut.xreg.xota.nf1)={vdda-1.919} v(xdut.xreg.xota.en)={vdda}
+ v(xdut.xreg.xota.dis)=0 v(xdut.xreg.xota.xcen.1)={vdda} v(xdut.xreg.xota.xcpo.1)={vdda}
+ v(ibias)={vdda-1.188}
.tran 1n 4020n 0 5n uic
.control
* looser relative tolerance: the figures here are logic levels and averages, and it halves the
* run time (design notes: run time of the whole macro)
option reltol=1e-3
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
