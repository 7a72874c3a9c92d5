Ridge tau: small-signal regeneration time constant of a latch in its array, all eight banks clocked, code 0
* Eight banks on the regulator's island at code 0 (TRIM = 000) are clocked at 2.5 MHz for nclk
* clocks (benches/inc/tau_banks.inc, generated), so that the island has settled where the clocked
* array holds it; the test edge is the last rising edge. In bank b the test latch (unit 5) takes SN
* from the bench's test clock and RN from its own source, later by 0.5, 1, 2, 3, 5, 7, 10 or 50 ps
* (banks 0-7); its neighbours take the bank clock and a seeded current a cycle into Q, identical in
* every bank, so that they resolve and load the island as in the macro. SN first: Q falls, QX rises.
* Delay at the test edge: SN (half the island voltage) to the test latch's QX crossing the same level
* (trig/targ, which keeps sub-ps resolution at microseconds).
* tau_ps = -d(delay)/d(ln skew), least squares over the small-signal range 1-10 ps (banks 1-6);
* slope_0..slope_6 are the local slopes between neighbouring skews from 0.5 to 50 ps, which show
* where the delay is linear in ln(skew) (design notes). Also printed: visl_rise_K (the island before
* each rising edge) and visl_mean_K (its mean over clock K): the island's step as the clock starts,
* the transient cross-check of the loop's margin with every latch switching (review F3);
* visl_edge_v (the island before the test edge) and droop_mv (its fall there).
* The bench drives the top clock tree net through 100 ohm with the bank net's edge, at the idle
* island level (visl_v), as the core's island clock buffer would.
* Start: from the DC operating point (all clocks low: every latch in reset, the island at the
* regulator's own level at the corner), computed with the Sparse 1.3 matrix solver. With KLU, the
* solver ngspice uses unless told, the extracted array's coupling capacitors held Newton to ~35
* iterations a time point (Sparse: 3.5, the schematic array with KLU: 5; one bank, ss, -20 C) and
* the DC point failed; from initial conditions (uic) the run then crawled at ss, -20 C (design
* notes: tau bench's operating point). The first rising edge stays at 200 ns.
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

.param visl=0.95 t0=200.05n tedge=80p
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
* Sparse 1.3, not KLU: see Start above
.options sparse

.control
set num_threads=1
let keep = vector(3)
* 1) the idle island and the bank clock net's edge, from a run past the first rise
save v(isl) v(ckl0)
tran 0.1n 201.5n 0 1n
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
alterparam t0 = $&t0n
alterparam tedge = $&te
alterparam visl = $&visl_v
let keep[0] = t0n
let keep[1] = te
let keep[2] = visl_v
destroy all
reset
* 2) nclk clocks; the last rising edge is the test edge
let tlast = 200n + (nclk - 1)*400n
let tstopv = tlast + 3.6n
save v(isl) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7)
save v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(tq6) v(tq7)
tran 1n $&tstopv 0 5n
let k = 0
while k < nclk
  let tk = 199.9n + k*400n
  meas tran vr find v(isl) at=$&tk
  echo visl_rise_$&k = $&vr
  if k < nclk - 1
    let tk2 = tk + 400n
    meas tran vm avg v(isl) from=$&tk to=$&tk2
    echo visl_mean_$&k = $&vm
  end
  let k = k + 1
end
let tpre = tlast - 0.1n
meas tran visl_edge_v find v(isl) at=$&tpre
let tw1 = tlast - 0.2n
let tw2 = tlast + 3n
meas tran vmin min v(isl) from=$&tw1 to=$&tw2
let droop_mv = (visl_edge_v - vmin)*1e3
let vh = visl_edge_v/2
let skews = vector(8)
let skews[0] = 0.5e-12
let skews[1] = 1e-12
let skews[2] = 2e-12
let skews[3] = 3e-12
let skews[4] = 5e-12
let skews[5] = 7e-12
let skews[6] = 10e-12
let skews[7] = 50e-12
let dl = vector(8)
let b = 0
while b < 8
  meas tran db trig v(sn$&b) val=$&vh td=$&tw1 rise=1 targ v(tq$&b) val=$&vh td=$&tw1 rise=1
  let dl[b] = db
  let b = b + 1
end
let dl_ps = dl*1e12
print dl_ps
* local slopes between neighbouring skews (ps of delay per e-fold of skew)
let j = 0
while j < 7
  let sl = -1e12*(dl[j+1] - dl[j])/(ln(skews[j+1]) - ln(skews[j]))
  echo slope_$&j = $&sl
  let j = j + 1
end
* tau: least squares over 1-10 ps (banks 1-6)
let x = vector(6)
let y = vector(6)
let j = 0
while j < 6
  let x[j] = ln(skews[j+1])
  let y[j] = dl[j+1]
  let j = j + 1
end
let tau_ps = -1e12*(mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))
print tau_ps droop_mv visl_edge_v
.endc
.end
