Ridge tau8: the eight-bank tau run on the regulator, code 0, a recorded cross-check of the island at the test edge
* Recorded, not run in CI (benches/recorded/tau8.toml; 30-40 minutes a corner). The CI's tau row
* reads one bank on a bench island (benches/tau.sp); this deck checks that bench's island against
* the whole island: eight banks on the regulator's island at code 0 (TRIM = 000), with the
* regulator's cap_cmim and each bank's MOS decoupling, clocked at 2.5 MHz for nclk clocks
* (benches/inc/tau_banks.inc, from benches/gen/make_tau_inc.py), so that the island has settled
* where the clocked array holds it; the test edge is the last rising edge.
* In bank b the test latch (unit 5) takes SN from the bench's test clock and RN from its own
* source, s0 + 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 1 or 10 ps later (banks 0-7). s0 is the unit's
* balance skew, a parameter: give the one-bank bench's s0_ps at the same corner (--at s0=...p).
* Its neighbours take the bank clock and a seeded current a cycle into Q (trrandom, the same in
* every bank), so that they resolve and load the island as in the macro. SN first: Q falls, QX rises.
* Delay at the test edge: SN (half the island voltage) to the test latch's QX crossing the same level.
* Reading (review R9): slope_0..4, the local slopes between neighbouring skews over s0 + 0.01..0.3 ps
* (ps of delay per e-fold of skew); plateau_spread_pct, their largest relative spread; tau_ps, the
* least-squares slope over those six banks, printed only if the spread is at most 3% (a larger
* spread can also mean that s0 here differs from the one-bank bench's). slope_5 and slope_6 lie off
* the plateau (0.3-1 and 1-10 ps), for comparison with the old 1-10 ps reading.
* Also printed: visl_rise_K (the island before each rising edge) and visl_mean_K (its mean over
* clock K); visl_edge_v (the island before the test edge) and droop_mv (its fall there), which the
* one-bank bench's island stands for; nbr_low_0 (bank 0's neighbours resolved with Q low at the
* test edge: a check that the noise acts).
* The bench drives the top clock tree net through 100 ohm with the bank net's edge, at the idle
* island level (visl_v), as the core's island clock buffer would.
* Start: from the DC operating point (all clocks low: every latch in reset, the island at the
* regulator's own level at the corner), with the Sparse 1.3 matrix solver (design notes: tau
* bench's operating point). The first rising edge stays at 200 ns. The long run is the .tran line
* of the include, started by `run` (design notes: trrandom gave zeros under `tran` in .control).
* A transient that stops before its end or a failed measure prints no figure.
.include circuit/ridge_hvshift.spice
.include circuit/ridge_divider.spice
.include circuit/ridge_ota.spice
.include circuit/ridge_regulator.spice
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice
.include circuit/ridge_array16.spice
.include circuit/ridge_bank.spice

.param visl=0.95 t0=200.05n tedge=80p s0=0
* --- island: the regulator at code 0
Vdda vdda_s 0 {vdda}
Rdda vdda_s vdda 1
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vref vref_s 0 0.6
Rref vref_s vref 1k
Ibias ibias 0 2u
Rtr tr 0 1k
xreg vdda vdd 0 vref ibias tr tr tr isl ridge_regulator
* --- top clock tree net: 2.5 MHz, first rise at 200 ns, through 100 ohm
Vck ck_s 0 pulse(0 {visl} 200n {tedge} {tedge} {200n-tedge} 400n)
Rck ck_s ckt 100
Cwckt ckt 0 40f   ; estimated wire load of the top tree, as in ridge_core
* --- the test latches' SN: aligned with the bank clock net's edge (t0, tedge set below)
Vsn sn_s 0 pulse(0 {visl} {t0} {tedge} {tedge} {200n-tedge} 400n)
* --- eight test banks, their neighbours' noise, the integration pacing (generated)
.include benches/inc/tau_banks.inc
* Sparse 1.3, not KLU (design notes: tau bench's operating point)
.options sparse


.control
set num_threads=1
setplot const
let bad = 0
* r: 0 last time point, 1 island before the test edge, 2 its minimum after, 3 neighbours low
let r = vector(4)
let dl = vector(8)
let vr = vector(6)
let vm = vector(6)
* 1) the idle island and the bank clock net's edge, from a run past the first rise
save v(isl) v(ckl0)
tran 0.1n 201.5n 0 1n
let tt = time
let r[0] = tt[length(tt)-1]
let visl_v = -1
let tck = -1
let tck1 = -1
let tck9 = -1
meas tran visl_v find v(isl) at=199.9n
let vh = visl_v/2
let v1 = visl_v/10
let v9 = visl_v*0.9
* (from 150 ns, well before the first edge)
meas tran tck when v(ckl0)=$&vh td=150n rise=1
meas tran tck1 when v(ckl0)=$&v1 td=150n rise=1
meas tran tck9 when v(ckl0)=$&v9 td=150n rise=1
let te = (tck9 - tck1)/0.8
let t0n = tck - te/2
let vislv = visl_v
if r[0] < 201.5e-9*0.999
  let bad = bad + 1
end
if tck < 0
  let bad = bad + 1
end
if tck1 < 0
  let bad = bad + 1
end
if tck9 < 0
  let bad = bad + 1
end
* (the alterations read vectors of this run's plot, so they come before it is destroyed: in the
* other order the first whole run kept the deck's defaults and found no plateau)
alterparam t0 = $&t0n
alterparam tedge = $&te
alterparam visl = $&vislv
destroy all
setplot const
reset
* 2) nclk clocks (the .tran line of the include); the last rising edge is the test edge
let tlast = 200e-9 + (nclk - 1)*400e-9
save v(isl) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7)
save v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) v(tq7)
save v(qx0_0) v(qx0_1) v(qx0_2) v(qx0_3) v(qx0_4) v(qx0_6) v(qx0_7) v(qx0_8)
save v(qx0_9) v(qx0_10) v(qx0_11) v(qx0_12) v(qx0_13) v(qx0_14) v(qx0_15)
run
let tt = time
let r[0] = tt[length(tt)-1]
if r[0] < (tlast + 3.5e-9)
  let bad = bad + 1
end
let k = 0
while k < nclk
  let tk = 199.9e-9 + k*400e-9
  let a = -1
  meas tran a find v(isl) at=$&tk
  let vr[k] = a
  if k < nclk - 1
    let tk2 = tk + 400e-9
    let a = -1
    meas tran a avg v(isl) from=$&tk to=$&tk2
    let vm[k] = a
  end
  let k = k + 1
end
let tpre = tlast - 0.1e-9
let vpre = -1
let vlow = -1
meas tran vpre find v(isl) at=$&tpre
let tw1 = tlast - 0.2e-9
let tw2 = tlast + 3e-9
meas tran vlow min v(isl) from=$&tw1 to=$&tw2
let r[1] = vpre
let r[2] = vlow
let vh = vpre/2
let b = 0
while b < 8
  let db = -1
  meas tran db trig v(sn$&b) val=$&vh td=$&tw1 rise=1 targ v(tq$&b) val=$&vh td=$&tw1 rise=1
  let dl[b] = db
  if db <= 0
    let bad = bad + 1
  end
  let b = b + 1
end
let nl = 0
let i = 0
while i < 16
  if i <> 5
    let vq = v(qx0_$&i)
    if vq[length(vq)-1] > vh
      let nl = nl + 1
    end
  end
  let i = i + 1
end
let r[3] = nl
destroy all
setplot const
if r[1] <= 0
  let bad = bad + 1
end
if r[2] <= 0
  let bad = bad + 1
end
if bad > 0
  echo tau8: a transient stopped or a measure failed: no figures
  quit 1
end
let k = 0
while k < nclk
  let a = vr[k]
  echo visl_rise_$&k = $&a
  if k < nclk - 1
    let a = vm[k]
    echo visl_mean_$&k = $&a
  end
  let k = k + 1
end
let visl_edge_v = r[1]
let droop_mv = (r[1] - r[2])*1e3
let nbr_low_0 = r[3]
print visl_edge_v droop_mv nbr_low_0
let ds = vector(8)
let ds[0] = 0.01e-12
let ds[1] = 0.02e-12
let ds[2] = 0.05e-12
let ds[3] = 0.1e-12
let ds[4] = 0.2e-12
let ds[5] = 0.3e-12
let ds[6] = 1e-12
let ds[7] = 10e-12
let b = 0
while b < 8
  let d = dl[b]*1e12
  echo dl_ps_$&b = $&d
  let b = b + 1
end
* local slopes between neighbouring skews (ps of delay per e-fold of skew)
let sl = vector(7)
let j = 0
while j < 7
  let sl[j] = -1e12*(dl[j+1] - dl[j])/(ln(ds[j+1]) - ln(ds[j]))
  let s = sl[j]
  echo slope_$&j = $&s
  let j = j + 1
end
* the plateau: banks 0-5 (s0 + 0.01..0.3 ps), slopes 0-4
let slp = vector(5)
let x = vector(6)
let y = vector(6)
let j = 0
while j < 6
  let x[j] = ln(ds[j])
  let y[j] = dl[j]
  if j < 5
    let slp[j] = sl[j]
  end
  let j = j + 1
end
let plateau_spread_pct = 100*(vecmax(slp) - vecmin(slp))/vecmin(slp)
print plateau_spread_pct
if plateau_spread_pct <= 3
  let tau_ps = -1e12*(mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))
  print tau_ps
else
  echo tau8: the local slopes spread by more than 3%: no plateau, no tau_ps
end
.endc
.end
