Ridge power: 2 clocks settling + 8 measured at 2.5 MHz, island code 7
* Whole macro on transistors from initial conditions with CLK low, highest island code, and 20 us
* without the clock before its first edge, so that the island has settled at its code (Ridge design
* review, R13; as in macro.sp). Power is the average over 8 whole periods of the current from both rails times their voltage; the VDDA and
* VDD currents are printed beside it. The island current itself (the pass device's drain current)
* is not printed yet: it needs a device probe inside the regulator. The pacing is in
* benches/inc/power_pace.inc, written by benches/gen/make_macro_inc.py (make benches).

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
vclk clk_s 0 pulse(0 {vdd} {t_first} 100p 100p 199.9n 400n)   ; t_first: benches/inc/power_pace.inc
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

* --- integration pacing over the regeneration and the reset windows, and the .tran line
.include benches/inc/power_pace.inc

.save v(xdut.visl) i(vvdda) i(vvdd) v(vdda) v(vdd)
* KLU: the sparse default takes several times longer on the ~6,000 transistors of the macro
.options klu
* --- start from initial conditions, as in macro.sp (the whole macro's DC point does not converge:
* design notes, whole-macro operating point): the regulator's slow nodes at its own operating point
* with the island at code 0's voltage, every other node at 0 V (uic). The island rises to code 7
* during the pre-roll; started at code 7's voltage it overshot by 120 mV at ss, as the core charged
* from it at t = 0 and the OTA slewed, and came back only at the divider's current (design notes:
* island above its code at the first edges).
.param visl_ic = 0.9485
.include benches/inc/reg_ic.inc
.control
* looser relative tolerance: the figures here are logic levels and averages, and it halves the
* run time (design notes: run time of the whole macro)
option reltol=1e-3
run
* a run that the solver stopped early prints no figure, so the row cannot be met by averages over
* a stub (a stopped run once printed power_uw = -0: design notes, a 40-clock run does not finish in 90 minutes)
let tend = time[length(time)-1]
* the measured window: 8 whole periods from 600 ns after the first rising edge
let tm0 = t_first_cs + 6e-7
let tm1 = t_first_cs + 3.8e-6
if tend < tm1
  echo "power: the run ended at $&tend s, before the end of its measured window; no figure"
else
  meas tran idda avg i(vvdda) from=$&tm0 to=$&tm1
  meas tran iddc avg i(vvdd) from=$&tm0 to=$&tm1
  meas tran vda avg v(vdda) from=$&tm0 to=$&tm1
  meas tran vdc avg v(vdd) from=$&tm0 to=$&tm1
  meas tran visl_avg avg v(xdut.visl) from=$&tm0 to=$&tm1
  let vdda_ua = -idda*1e6
  let vdd_ua = -iddc*1e6
  let power_uw = (-idda*vda - iddc*vdc)*1e6
  print power_uw vdda_ua vdd_ua visl_avg
end
.endc
.end
