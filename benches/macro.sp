Ridge macro: 40 clocks at 2.5 MHz, island code 0 (code 7 on mismatch sample 2), seeded per-cycle latch noise
* Whole macro on transistors (regulator, 128-latch core, shifters, flip-flops) from initial
* conditions with CLK low, and 20 us without the clock before its first edge, so that the island
* has settled at its code (Ridge design review, R13). Each cycle: a new noise value into every latch, a new observe address, one evaluate
* and one falling edge that registers RND and OBS. The parity arithmetic is done afterwards by
* ridge.macro_check on the file written here (macro_waves.txt): bit_errors, toggles, obs_errors,
* seconds_per_clock. This deck prints the island voltage before each rising edge (visl_rise_K), the
* lowest of them, the largest droop after a rising edge and the charge drawn from VDDA per clock.
* The typed parts (select sequence, noise sources, pacing and run length, saves, per-latch records)
* are in benches/inc/macro_*.inc, written by benches/gen/make_macro_inc.py (make benches).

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

* --- rails and references
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
vvref vref_s 0 0.6
rvref vref_s vref 10k          ; source impedance of the off-chip reference
iibias ibias 0 2u              ; the bench draws 2 uA out of the IBIAS diode

* --- clock: 2.5 MHz, 50% duty, CLK high = evaluate, 100 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} {t_first} 100p 100p 199.9n 400n)   ; t_first: benches/inc/macro_pace.inc
rclk clk_s clk 50

* --- island code 0: static TRIM levels through 1 kohm. Mismatch sample 2 (seed 2) runs at code 7,
* the code that the trim is expected to choose on most dies (Ridge design review, R13): the .control
* part sets the three TRIM sources to VDD before the run; the island then rises from its initial
* value (code 0's) to code 7 during the pre-roll.
.csparam vdd_cs = {vdd}
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 1k

* --- observe select: one address a cycle through every bank and every in-bank branch
.include benches/inc/macro_sel.inc

* --- the macro; RND and OBS each load a flip-flop D pin of the counter plus wire (estimate)
xdut vdda vdd 0 clk vref ibias trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 rnd obs ridge_top
crnd rnd 0 10f                 ; estimated load: counter D pin and ~50 um of wire
cobs obs 0 10f                 ; estimated load: counter D pin and ~50 um of wire

* --- per-cycle noise: one seeded gaussian current into each latch's Q node
.include benches/inc/macro_noise.inc

* --- integration pacing over the regeneration and the reset windows, and the .tran line
.include benches/inc/macro_pace.inc

* --- only what the figures need
.include benches/inc/macro_save.inc
* KLU: the sparse default takes several times longer on the ~6,000 transistors of the macro
.options klu
* --- start from initial conditions (Ridge architecture, Benches: "heavy runs start from .ic").
* The DC point of the whole macro does not converge (design notes: whole-macro operating point; at
* ss with mismatch it still fails, by gmin and source stepping, from the regulator's operating point
* as .ic or as .nodeset), so the island and the regulator's internal nodes start at the regulator's
* own operating point (its DC point at tt, island at code 0's voltage, the VDDA-related nodes
* following {vdda}) and every other node at 0 V (uic). The core charges from the island at once and
* the OTA slews; the clock-free pre-roll lets the island settle before the first edge, which the
* deck prints (visl_rise_0; design notes: island above its code at the first edges).
.param visl_ic = 0.9485
.include benches/inc/reg_ic.inc
.control
* looser relative tolerance: the figures here are logic levels and averages, and it halves the
* run time (design notes: run time of the whole macro)
option reltol=1e-3
if $rndseed = 2
  alter vtrim0 dc = $&vdd_cs
  alter vtrim1 dc = $&vdd_cs
  alter vtrim2 dc = $&vdd_cs
  echo code = 7
else
  echo code = 0
end
shell touch macro_t0.txt
run
shell touch macro_t1.txt
* island at each rising edge, droop, charge per clock, and the record for ridge.macro_check
.include benches/inc/macro_meas.inc
.endc
.end
