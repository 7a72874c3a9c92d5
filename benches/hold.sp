Ridge hold: sampling edge against the latch reset at codes 0 and 7, 3 clocks each
* Whole macro on transistors from initial conditions with CLK low (review F7). The latches are set by
* bench currents to a known pattern: latch 0 of bank 0 resolves Q = 0, all others Q = 1. So the
* parity is 1 in evaluate and 0 in reset (128 ones), and OBS (latch 0 selected) is 0 in evaluate and
* 1 in reset: both D pins change on every edge, at reset through the whole parity and observe paths.
* hold: time from the flip-flops' clock pin (xdut.ck_ff, 50%) to the first 10% move of either D pin
* caused by the reset that follows the same CLK edge; worst of 3 edges, both paths, codes 0 and 7.
* setup: from the 50% crossing of either D pin after the evaluate edge to the next sampling edge.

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

* --- rails and references (the island starts at its operating point: no settling run)
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
vvref vref_s 0 0.6
rvref vref_s vref 10k          ; source impedance of the off-chip reference
iibias ibias 0 2u              ; the bench draws 2 uA out of the IBIAS diode

* --- clock: 2.5 MHz, 50% duty, CLK high = evaluate, 100 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 200n 100p 100p 199.9n 400n)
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
* which the regulator can only source (64 uA of extra island load in all). Off at the DC point
* (it would make it harder to find), on from 60 ns, well before the first evaluate edge

if0_0 xdut.xcore.xb0.xa.q0 0 pwl(0 0 50n 0 60n 0.5u)
if0_1 xdut.xcore.xb0.xa.qb1 0 pwl(0 0 50n 0 60n 0.5u)
if0_2 xdut.xcore.xb0.xa.qb2 0 pwl(0 0 50n 0 60n 0.5u)
if0_3 xdut.xcore.xb0.xa.qb3 0 pwl(0 0 50n 0 60n 0.5u)
if0_4 xdut.xcore.xb0.xa.qb4 0 pwl(0 0 50n 0 60n 0.5u)
if0_5 xdut.xcore.xb0.xa.qb5 0 pwl(0 0 50n 0 60n 0.5u)
if0_6 xdut.xcore.xb0.xa.qb6 0 pwl(0 0 50n 0 60n 0.5u)
if0_7 xdut.xcore.xb0.xa.qb7 0 pwl(0 0 50n 0 60n 0.5u)
if0_8 xdut.xcore.xb0.xa.qb8 0 pwl(0 0 50n 0 60n 0.5u)
if0_9 xdut.xcore.xb0.xa.qb9 0 pwl(0 0 50n 0 60n 0.5u)
if0_10 xdut.xcore.xb0.xa.qb10 0 pwl(0 0 50n 0 60n 0.5u)
if0_11 xdut.xcore.xb0.xa.qb11 0 pwl(0 0 50n 0 60n 0.5u)
if0_12 xdut.xcore.xb0.xa.qb12 0 pwl(0 0 50n 0 60n 0.5u)
if0_13 xdut.xcore.xb0.xa.qb13 0 pwl(0 0 50n 0 60n 0.5u)
if0_14 xdut.xcore.xb0.xa.qb14 0 pwl(0 0 50n 0 60n 0.5u)
if0_15 xdut.xcore.xb0.xa.qb15 0 pwl(0 0 50n 0 60n 0.5u)
if1_0 xdut.xcore.xb1.xa.qb0 0 pwl(0 0 50n 0 60n 0.5u)
if1_1 xdut.xcore.xb1.xa.qb1 0 pwl(0 0 50n 0 60n 0.5u)
if1_2 xdut.xcore.xb1.xa.qb2 0 pwl(0 0 50n 0 60n 0.5u)
if1_3 xdut.xcore.xb1.xa.qb3 0 pwl(0 0 50n 0 60n 0.5u)
if1_4 xdut.xcore.xb1.xa.qb4 0 pwl(0 0 50n 0 60n 0.5u)
if1_5 xdut.xcore.xb1.xa.qb5 0 pwl(0 0 50n 0 60n 0.5u)
if1_6 xdut.xcore.xb1.xa.qb6 0 pwl(0 0 50n 0 60n 0.5u)
if1_7 xdut.xcore.xb1.xa.qb7 0 pwl(0 0 50n 0 60n 0.5u)
if1_8 xdut.xcore.xb1.xa.qb8 0 pwl(0 0 50n 0 60n 0.5u)
if1_9 xdut.xcore.xb1.xa.qb9 0 pwl(0 0 50n 0 60n 0.5u)
if1_10 xdut.xcore.xb1.xa.qb10 0 pwl(0 0 50n 0 60n 0.5u)
if1_11 xdut.xcore.xb1.xa.qb11 0 pwl(0 0 50n 0 60n 0.5u)
if1_12 xdut.xcore.xb1.xa.qb12 0 pwl(0 0 50n 0 60n 0.5u)
if1_13 xdut.xcore.xb1.xa.qb13 0 pwl(0 0 50n 0 60n 0.5u)
if1_14 xdut.xcore.xb1.xa.qb14 0 pwl(0 0 50n 0 60n 0.5u)
if1_15 xdut.xcore.xb1.xa.qb15 0 pwl(0 0 50n 0 60n 0.5u)
if2_0 xdut.xcore.xb2.xa.qb0 0 pwl(0 0 50n 0 60n 0.5u)
if2_1 xdut.xcore.xb2.xa.qb1 0 pwl(0 0 50n 0 60n 0.5u)
if2_2 xdut.xcore.xb2.xa.qb2 0 pwl(0 0 50n 0 60n 0.5u)
if2_3 xdut.xcore.xb2.xa.qb3 0 pwl(0 0 50n 0 60n 0.5u)
if2_4 xdut.xcore.xb2.xa.qb4 0 pwl(0 0 50n 0 60n 0.5u)
if2_5 xdut.xcore.xb2.xa.qb5 0 pwl(0 0 50n 0 60n 0.5u)
if2_6 xdut.xcore.xb2.xa.qb6 0 pwl(0 0 50n 0 60n 0.5u)
if2_7 xdut.xcore.xb2.xa.qb7 0 pwl(0 0 50n 0 60n 0.5u)
if2_8 xdut.xcore.xb2.xa.qb8 0 pwl(0 0 50n 0 60n 0.5u)
if2_9 xdut.xcore.xb2.xa.qb9 0 pwl(0 0 50n 0 60n 0.5u)
if2_10 xdut.xcore.xb2.xa.qb10 0 pwl(0 0 50n 0 60n 0.5u)
if2_11 xdut.xcore.xb2.xa.qb11 0 pwl(0 0 50n 0 60n 0.5u)
if2_12 xdut.xcore.xb2.xa.qb12 0 pwl(0 0 50n 0 60n 0.5u)
if2_13 xdut.xcore.xb2.xa.qb13 0 pwl(0 0 50n 0 60n 0.5u)
if2_14 xdut.xcore.xb2.xa.qb14 0 pwl(0 0 50n 0 60n 0.5u)
if2_15 xdut.xcore.xb2.xa.qb15 0 pwl(0 0 50n 0 60n 0.5u)
if3_0 xdut.xcore.xb3.xa.qb0 0 pwl(0 0 50n 0 60n 0.5u)
if3_1 xdut.xcore.xb3.xa.qb1 0 pwl(0 0 50n 0 60n 0.5u)
if3_2 xdut.xcore.xb3.xa.qb2 0 pwl(0 0 50n 0 60n 0.5u)
if3_3 xdut.xcore.xb3.xa.qb3 0 pwl(0 0 50n 0 60n 0.5u)
if3_4 xdut.xcore.xb3.xa.qb4 0 pwl(0 0 50n 0 60n 0.5u)
if3_5 xdut.xcore.xb3.xa.qb5 0 pwl(0 0 50n 0 60n 0.5u)
if3_6 xdut.xcore.xb3.xa.qb6 0 pwl(0 0 50n 0 60n 0.5u)
if3_7 xdut.xcore.xb3.xa.qb7 0 pwl(0 0 50n 0 60n 0.5u)
if3_8 xdut.xcore.xb3.xa.qb8 0 pwl(0 0 50n 0 60n 0.5u)
if3_9 xdut.xcore.xb3.xa.qb9 0 pwl(0 0 50n 0 60n 0.5u)
if3_10 xdut.xcore.xb3.xa.qb10 0 pwl(0 0 50n 0 60n 0.5u)
if3_11 xdut.xcore.xb3.xa.qb11 0 pwl(0 0 50n 0 60n 0.5u)
if3_12 xdut.xcore.xb3.xa.qb12 0 pwl(0 0 50n 0 60n 0.5u)
if3_13 xdut.xcore.xb3.xa.qb13 0 pwl(0 0 50n 0 60n 0.5u)
if3_14 xdut.xcore.xb3.xa.qb14 0 pwl(0 0 50n 0 60n 0.5u)
if3_15 xdut.xcore.xb3.xa.qb15 0 pwl(0 0 50n 0 60n 0.5u)
if4_0 xdut.xcore.xb4.xa.qb0 0 pwl(0 0 50n 0 60n 0.5u)
if4_1 xdut.xcore.xb4.xa.qb1 0 pwl(0 0 50n 0 60n 0.5u)
if4_2 xdut.xcore.xb4.xa.qb2 0 pwl(0 0 50n 0 60n 0.5u)
if4_3 xdut.xcore.xb4.xa.qb3 0 pwl(0 0 50n 0 60n 0.5u)
if4_4 xdut.xcore.xb4.xa.qb4 0 pwl(0 0 50n 0 60n 0.5u)
if4_5 xdut.xcore.xb4.xa.qb5 0 pwl(0 0 50n 0 60n 0.5u)
if4_6 xdut.xcore.xb4.xa.qb6 0 pwl(0 0 50n 0 60n 0.5u)
if4_7 xdut.xcore.xb4.xa.qb7 0 pwl(0 0 50n 0 60n 0.5u)
if4_8 xdut.xcore.xb4.xa.qb8 0 pwl(0 0 50n 0 60n 0.5u)
if4_9 xdut.xcore.xb4.xa.qb9 0 pwl(0 0 50n 0 60n 0.5u)
if4_10 xdut.xcore.xb4.xa.qb10 0 pwl(0 0 50n 0 60n 0.5u)
if4_11 xdut.xcore.xb4.xa.qb11 0 pwl(0 0 50n 0 60n 0.5u)
if4_12 xdut.xcore.xb4.xa.qb12 0 pwl(0 0 50n 0 60n 0.5u)
if4_13 xdut.xcore.xb4.xa.qb13 0 pwl(0 0 50n 0 60n 0.5u)
if4_14 xdut.xcore.xb4.xa.qb14 0 pwl(0 0 50n 0 60n 0.5u)
if4_15 xdut.xcore.xb4.xa.qb15 0 pwl(0 0 50n 0 60n 0.5u)
if5_0 xdut.xcore.xb5.xa.qb0 0 pwl(0 0 50n 0 60n 0.5u)
if5_1 xdut.xcore.xb5.xa.qb1 0 pwl(0 0 50n 0 60n 0.5u)
if5_2 xdut.xcore.xb5.xa.qb2 0 pwl(0 0 50n 0 60n 0.5u)
if5_3 xdut.xcore.xb5.xa.qb3 0 pwl(0 0 50n 0 60n 0.5u)
if5_4 xdut.xcore.xb5.xa.qb4 0 pwl(0 0 50n 0 60n 0.5u)
if5_5 xdut.xcore.xb5.xa.qb5 0 pwl(0 0 50n 0 60n 0.5u)
if5_6 xdut.xcore.xb5.xa.qb6 0 pwl(0 0 50n 0 60n 0.5u)
if5_7 xdut.xcore.xb5.xa.qb7 0 pwl(0 0 50n 0 60n 0.5u)
if5_8 xdut.xcore.xb5.xa.qb8 0 pwl(0 0 50n 0 60n 0.5u)
if5_9 xdut.xcore.xb5.xa.qb9 0 pwl(0 0 50n 0 60n 0.5u)
if5_10 xdut.xcore.xb5.xa.qb10 0 pwl(0 0 50n 0 60n 0.5u)
if5_11 xdut.xcore.xb5.xa.qb11 0 pwl(0 0 50n 0 60n 0.5u)
if5_12 xdut.xcore.xb5.xa.qb12 0 pwl(0 0 50n 0 60n 0.5u)
if5_13 xdut.xcore.xb5.xa.qb13 0 pwl(0 0 50n 0 60n 0.5u)
if5_14 xdut.xcore.xb5.xa.qb14 0 pwl(0 0 50n 0 60n 0.5u)
if5_15 xdut.xcore.xb5.xa.qb15 0 pwl(0 0 50n 0 60n 0.5u)
if6_0 xdut.xcore.xb6.xa.qb0 0 pwl(0 0 50n 0 60n 0.5u)
if6_1 xdut.xcore.xb6.xa.qb1 0 pwl(0 0 50n 0 60n 0.5u)
if6_2 xdut.xcore.xb6.xa.qb2 0 pwl(0 0 50n 0 60n 0.5u)
if6_3 xdut.xcore.xb6.xa.qb3 0 pwl(0 0 50n 0 60n 0.5u)
if6_4 xdut.xcore.xb6.xa.qb4 0 pwl(0 0 50n 0 60n 0.5u)
if6_5 xdut.xcore.xb6.xa.qb5 0 pwl(0 0 50n 0 60n 0.5u)
if6_6 xdut.xcore.xb6.xa.qb6 0 pwl(0 0 50n 0 60n 0.5u)
if6_7 xdut.xcore.xb6.xa.qb7 0 pwl(0 0 50n 0 60n 0.5u)
if6_8 xdut.xcore.xb6.xa.qb8 0 pwl(0 0 50n 0 60n 0.5u)
if6_9 xdut.xcore.xb6.xa.qb9 0 pwl(0 0 50n 0 60n 0.5u)
if6_10 xdut.xcore.xb6.xa.qb10 0 pwl(0 0 50n 0 60n 0.5u)
if6_11 xdut.xcore.xb6.xa.qb11 0 pwl(0 0 50n 0 60n 0.5u)
if6_12 xdut.xcore.xb6.xa.qb12 0 pwl(0 0 50n 0 60n 0.5u)
if6_13 xdut.xcore.xb6.xa.qb13 0 pwl(0 0 50n 0 60n 0.5u)
if6_14 xdut.xcore.xb6.xa.qb14 0 pwl(0 0 50n 0 60n 0.5u)
if6_15 xdut.xcore.xb6.xa.qb15 0 pwl(0 0 50n 0 60n 0.5u)
if7_0 xdut.xcore.xb7.xa.qb0 0 pwl(0 0 50n 0 60n 0.5u)
if7_1 xdut.xcore.xb7.xa.qb1 0 pwl(0 0 50n 0 60n 0.5u)
if7_2 xdut.xcore.xb7.xa.qb2 0 pwl(0 0 50n 0 60n 0.5u)
if7_3 xdut.xcore.xb7.xa.qb3 0 pwl(0 0 50n 0 60n 0.5u)
if7_4 xdut.xcore.xb7.xa.qb4 0 pwl(0 0 50n 0 60n 0.5u)
if7_5 xdut.xcore.xb7.xa.qb5 0 pwl(0 0 50n 0 60n 0.5u)
if7_6 xdut.xcore.xb7.xa.qb6 0 pwl(0 0 50n 0 60n 0.5u)
if7_7 xdut.xcore.xb7.xa.qb7 0 pwl(0 0 50n 0 60n 0.5u)
if7_8 xdut.xcore.xb7.xa.qb8 0 pwl(0 0 50n 0 60n 0.5u)
if7_9 xdut.xcore.xb7.xa.qb9 0 pwl(0 0 50n 0 60n 0.5u)
if7_10 xdut.xcore.xb7.xa.qb10 0 pwl(0 0 50n 0 60n 0.5u)
if7_11 xdut.xcore.xb7.xa.qb11 0 pwl(0 0 50n 0 60n 0.5u)
if7_12 xdut.xcore.xb7.xa.qb12 0 pwl(0 0 50n 0 60n 0.5u)
if7_13 xdut.xcore.xb7.xa.qb13 0 pwl(0 0 50n 0 60n 0.5u)
if7_14 xdut.xcore.xb7.xa.qb14 0 pwl(0 0 50n 0 60n 0.5u)
if7_15 xdut.xcore.xb7.xa.qb15 0 pwl(0 0 50n 0 60n 0.5u)
.save v(vdd) v(xdut.ck_ff) v(xdut.d_rnd) v(xdut.d_obs) v(xdut.visl)
* KLU: the sparse default takes several times longer on the ~6,000 transistors of the macro
.options klu
* --- start from initial conditions: the whole macro's DC point does not converge (design notes:
* whole-macro operating point). The island and the regulator's internal nodes start at the
* regulator's operating point for the code, every other node at 0 V; the core charges from the
* island long before the first clock edge at 200 ns.
.param visl_ic = {0.9485 + hold_code*0.0356}
.include benches/inc/reg_ic.inc
.tran 0.1n 1450n 0 2n uic
.control
let hold = 1
let setup = 1
let code = 0
while code < 8
  run
  let vv = v(vdd)[0]
  let th = 0.5*vv
  let tlo = 0.1*vv
  let thi = 0.9*vv
  let k = 1
  while k <= 3
    meas tran tck when v(xdut.ck_ff)=$&th rise=$&k td=100n
    meas tran hr when v(xdut.d_rnd)=$&thi fall=$&k td=100n
    meas tran ho when v(xdut.d_obs)=$&tlo rise=$&k td=100n
    meas tran sr when v(xdut.d_rnd)=$&th rise=$&k td=100n
    meas tran so when v(xdut.d_obs)=$&th fall=$&k td=100n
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
  meas tran visl find v(xdut.visl) at=150n
  let hold_ps_code = hold*1e12
  echo code $&code: island $&visl V, worst hold so far $&hold_ps_code ps
  alterparam hold_code = 7
  reset
  let code = code + 7
end
let hold_ps = hold*1e12
let setup_ns = setup*1e9
print hold_ps setup_ns
.endc
.end
