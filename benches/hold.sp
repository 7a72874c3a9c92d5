Ridge hold: sampling edge against the latch reset at codes 0 and 7, 3 clocks each
* Hand-written; its 128 forcing currents (benches/inc/hold_force.inc) and its pacing and .tran line
* (benches/inc/hold_pace.inc) are written by benches/gen/make_macro_inc.py (make benches).
* Whole macro on transistors from initial conditions with CLK low (review F7). The latches are set by
* bench currents to a known pattern: latch 0 of bank 0 resolves Q = 0, all others Q = 1. So the
* parity is 1 in evaluate and 0 in reset (128 ones), and OBS (latch 0 selected) is 0 in evaluate and
* 1 in reset: both D pins change on every edge, at reset through the whole parity and observe paths.
* hold: time from the flip-flops' clock pin (xdut.ck_ff, 50%) to the first 10% move of either D pin
* caused by the reset that follows the same CLK edge; worst of 3 edges, both paths, codes 0 and 7.
* setup: from the 50% crossing of either D pin after the evaluate edge to the next sampling edge.
* The clock starts after the macro's clock-free pre-roll (t_first, 20.2 us), so the island is
* settled at its code at the first edge; the deck prints it there (1 ns before the first CLK edge).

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
vclk clk_s 0 pulse(0 {vdd} {t_first} 100p 100p 199.9n 400n)
rclk clk_s clk 50

* --- island code hold_code (0, then 7): static TRIM levels through 1 kohm
.param hold_code = 0
vtrim0 trim0_s 0 {vdd*hold_code/7}
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 {vdd*hold_code/7}
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 {vdd*hold_code/7}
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

* --- known latch pattern: 0.5 uA drawn out of the node of each latch that must fall (several mV
* of offset, far beyond the noise), so the pattern does not depend on the sample. Drawn, not
* pushed: in reset the node sits at VISL, and current pushed into it would flow into the island,
* which the regulator can only source (64 uA of extra island load in all). Off at the start, on
* from 60 ns, so the pre-roll settles the island with them on

.include benches/inc/hold_force.inc
.save v(vdd) v(xdut.ck_ff) v(xdut.d_rnd) v(xdut.d_obs) v(xdut.visl)
* KLU: the sparse default takes several times longer on the ~6,000 transistors of the macro
.options klu
* --- start from initial conditions: the whole macro's DC point does not converge (design notes:
* whole-macro operating point). The island and the regulator's internal nodes start at the
* regulator's operating point for the code, every other node at 0 V; the core charges from the
* island at once, and the pre-roll lets the island settle before the first clock edge.
.param visl_ic = {0.9485 + hold_code*0.0356}
.include benches/inc/reg_ic.inc
* --- pacing, the first edge (t_first) and the .tran line
.include benches/inc/hold_pace.inc
.control
let hold = 1
let setup = 1
let code = 0
let tdm = t_first_cs - 100e-9
let tisl = t_first_cs - 1e-9
while code < 8
  run
  let vv = v(vdd)[0]
  let th = 0.5*vv
  let tlo = 0.1*vv
  let thi = 0.9*vv
  let k = 1
  while k <= 3
    meas tran tck when v(xdut.ck_ff)=$&th rise=$&k td=$&tdm
    meas tran hr when v(xdut.d_rnd)=$&thi fall=$&k td=$&tdm
    meas tran ho when v(xdut.d_obs)=$&tlo rise=$&k td=$&tdm
    meas tran sr when v(xdut.d_rnd)=$&th rise=$&k td=$&tdm
    meas tran so when v(xdut.d_obs)=$&th fall=$&k td=$&tdm
    if hr - tck < hold
      let hold = hr - tck
    end
    if ho - tck < hold
      let hold = ho - tck
    end
    if tck - sr < setup
      let setup = tck - sr
    end
    if tck - so < setup
      let setup = tck - so
    end
    let k = k + 1
  end
  meas tran visl find v(xdut.visl) at=$&tisl
  let hold_ps_code = hold*1e12
  echo code $&code: island $&visl V at the first edge, worst hold so far $&hold_ps_code ps
  alterparam hold_code = 7
  reset
  let code = code + 7
end
let hold_ps = hold*1e12
let setup_ns = setup*1e9
print hold_ps setup_ns
.endc
.end
