Ridge tau: regeneration time constant of a latch in its extracted array, one bank, code 0, read on its plateau
* Hand-written (no part of this deck is generated); one bench, its rows in signoff/ridge.toml or benches/recorded/.
* One bank as in the core: the drawn array ridge_array16 (extracted under signoff) inside its bank's
* clock buffer (ridge_bank_ckbuf) and trees (ridge_bank_trees), with the bank's MOS decoupling, on a
* bench island at code 0 (0.95 V). The island is fed through Rsup, slow against the regeneration
* (Rsup x C about 33 ns >> 3 ns, as the regulator is), and carries one eighth of the regulator's
* cap_cmim, so that the test edge's droop is what the whole island of eight banks sees.
* The bank clock comes through the core's top-tree load: a bench edge through 100 ohm onto the top
* tree net with its wire load and the other seven banks' clock buffers (on their own rail, so that
* only this bank draws from the bench island). One rising edge from the DC operating point (all
* clocks low: every latch in reset); the island has recovered from the previous edge long before
* the next one at 2.5 MHz, so one edge stands for every edge.
* The test latch is unit 5 (interior, away from the edge dummies): SN from a bench source with the
* bank clock net's 10-90% slope, its 50% crossing tdel (1.5 ns) after the bank clock net's, RN
* 'skew' later. SN first: Q falls, QX rises. The other 15 units take the bank clock and a fixed
* 5 uA out of Q or QB (side drawn once), a mismatch-sized offset: they resolve within about 1 ns of
* the bank edge, as nearly every latch of the macro does (a near-balance latch resolves last). So
* the test latch regenerates on the island after the whole edge's droop, with no neighbour
* switching during its regeneration: the island's lowest level, the conservative reading (design
* notes: tau read on its plateau). The test unit has no noise.
* Reading (Ridge design review, R9): the test unit's balance skew s0 (RN after SN at which it
* resolves either way) by bisection over +-1 ps (14 halvings, 0.12 fs); then the delay from SN (50%)
* to QX crossing half the island at s0 + 0.01, 0.02, 0.05, 0.1, 0.2 and 0.3 ps. slope_K is the local
* slope between neighbouring skews (ps of delay per e-fold of skew); plateau_spread_pct their largest
* relative spread ((max - min)/min); tau_ps the least-squares slope over the six points, printed
* only if the spread is at most 3% (else no tau_ps: the row fails).
* Prints: s0_ps, dl_ps_0..5 (delays), slope_0..4, plateau_spread_pct, tau_ps, visl_idle_v (island
* before the bank edge), visl_edge_v (at the test edge), droop_mv (the island's lowest point from
* the bank edge to the end of the test latch's regeneration, below idle), tedge_ps (the bank clock
* net's 10-90% edge / 0.8), nbr_low (neighbours resolved with Q low: 7, a check that their currents act).
* A transient that stops before its end, a failed measure, or a bracket whose ends do not resolve
* opposite ways prints no figure.
* Solver: Sparse 1.3 (design notes: tau bench's operating point; KLU holds Newton to ~35 iterations
* a point on the extracted array). The transient is started by `run` of the .tran line (design
* notes: trrandom gave zeros under `tran` in .control; kept for the fixed sources too).
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice
.include circuit/ridge_array16.spice
.include circuit/ridge_bank.spice

.param visl=0.95 vck=0.95 skew=0 t0=1.1n tedge=80p
* the test latch's edge comes tdel after the bank clock net's: the island has then taken the whole
* edge's droop and the neighbours have resolved (design notes: tau read on its plateau)
.param tdel=1.5n
.csparam tdelc={tdel}
* island cap_cmim: one eighth of the regulator's xcl (14 x 100 um x 100 um), drawn here as one
* square plate of that area (ncl: the regulator's plate count)
.param ncl=14
.param acl_um2={ncl*100*100/8}
* the bank's MOS decoupling multiple (ridge_bank's XMDEC); a lever for the edge's droop is measured
* here with --at mdec=... before the bank changes
.param mdec=160
* --- bench island: code 0 through 1 kohm (x ~33 pF: 33 ns), 1/8 of the island's cap_cmim, the bank's MOS decoupling
Vsup vsup 0 {visl}
Rsup vsup isl 1k
xcl isl 0 cap_cmim w={sqrt(acl_um2)*1e-6} l={sqrt(acl_um2)*1e-6} m=1
XMDEC 0 isl 0 0 sg13_hv_nmos w=10u l=2u ng=1 m={mdec}   ; the bank's MOS decoupling, as in ridge_bank (m = 160, ~13.6 pF)
* --- top clock tree net: the bank edge at 1 ns through 100 ohm, the tree's wire load and the other seven bank buffers
Vck ck_s 0 pwl(0 0 1n 0 {1n+80p} {vck})
Rck ck_s ckt 100
Cwckt ckt 0 40f   ; estimated wire load of the top tree, as in ridge_core
Vbo vbo 0 {visl}
xck1 ckt ckl1 vbo 0 ridge_bank_ckbuf
xck2 ckt ckl2 vbo 0 ridge_bank_ckbuf
xck3 ckt ckl3 vbo 0 ridge_bank_ckbuf
xck4 ckt ckl4 vbo 0 ridge_bank_ckbuf
xck5 ckt ckl5 vbo 0 ridge_bank_ckbuf
xck6 ckt ckl6 vbo 0 ridge_bank_ckbuf
xck7 ckt ckl7 vbo 0 ridge_bank_ckbuf
* --- the bank under test: its clock buffer, the array with unit 5 split, the trees (SEL = 0)
xck ckt ckl isl 0 ridge_bank_ckbuf
Vsn sn_s 0 pwl(0 0 {t0} 0 {t0+tedge} {vck})
Vrn rn_s 0 pwl(0 0 {t0+skew} 0 {t0+skew+tedge} {vck})
Rsn sn_s sn5 100
Rrn rn_s rn5 100
xa ckl ckl ckl ckl ckl sn5 ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl
+ ckl ckl ckl ckl ckl rn5 ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl
+ qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ isl 0 ridge_array16
xt qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ par obs 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank_trees
* --- the neighbours: 5 uA drawn to VSS out of the node that is to fall (Q or QB, the side drawn
*     once: Python random, seed 1), a mismatch of several ps of balance skew. Drawn to VSS, so that
*     the island never carries it: on from the bank clock's rise (1.2 ns, the reset PMOS turning
*     off), where the fallen node then holds it against its NMOS. The same in every run.
inz0 xa.qb0 0 pwl(0 0 1.2n 0 1.25n 5u)
inz1 xa.qb1 0 pwl(0 0 1.2n 0 1.25n 5u)
inz2 xa.qb2 0 pwl(0 0 1.2n 0 1.25n 5u)
inz3 xa.q3 0 pwl(0 0 1.2n 0 1.25n 5u)
inz4 xa.q4 0 pwl(0 0 1.2n 0 1.25n 5u)
inz6 xa.qb6 0 pwl(0 0 1.2n 0 1.25n 5u)
inz7 xa.q7 0 pwl(0 0 1.2n 0 1.25n 5u)
inz8 xa.q8 0 pwl(0 0 1.2n 0 1.25n 5u)
inz9 xa.qb9 0 pwl(0 0 1.2n 0 1.25n 5u)
inz10 xa.qb10 0 pwl(0 0 1.2n 0 1.25n 5u)
inz11 xa.qb11 0 pwl(0 0 1.2n 0 1.25n 5u)
inz12 xa.q12 0 pwl(0 0 1.2n 0 1.25n 5u)
inz13 xa.qb13 0 pwl(0 0 1.2n 0 1.25n 5u)
inz14 xa.q14 0 pwl(0 0 1.2n 0 1.25n 5u)
inz15 xa.q15 0 pwl(0 0 1.2n 0 1.25n 5u)

* the bank edge at 1 ns, the test edge tdel later, 6.5 ns in all; steps of at most 5 ps (tau is 100-190 ps)
.tran 5p 6.5n 0 5p
.options sparse
* Newton's tolerance: the imbalance a 0.01 ps skew leaves is ~0.1 mV, at reltol = 1e-4 of the nodes'
* ~0.9 V, so that the local slopes spread by up to 6% from the solver alone (design notes: tau
* read on its plateau); 1e-6 holds them within about 1%
.options reltol=1e-6
.control
set num_threads=1
setplot const
let tstop = 6.5e-9
* r: 0 island before the edge, 1 its minimum after, 2 clock 50%, 3 10%, 4 90%, 5 QX5 at the end,
*    6 delay, 7 last time point, 8 neighbours low, 9 meas failures
let r = vector(10)
let bad = 0
save v(isl) v(ckl) v(sn5) v(qx5) v(qx0) v(qx1) v(qx2) v(qx3) v(qx4) v(qx6) v(qx7) v(qx8)
save v(qx9) v(qx10) v(qx11) v(qx12) v(qx13) v(qx14) v(qx15)
* --- 1) the island and the bank clock net's edge, from one run (SN at its first guess)
reset
run
let tt = time
let r[7] = tt[length(tt)-1]
let vi = v(isl)
let r[0] = vi[0]
let r[9] = 0
let vh = r[0]/2
let v1 = r[0]/10
let v9 = r[0]*0.9
let tck = -1
let tck1 = -1
let tck9 = -1
meas tran tck when v(ckl)=$&vh rise=1
meas tran tck1 when v(ckl)=$&v1 rise=1
meas tran tck9 when v(ckl)=$&v9 rise=1
let r[2] = tck
let r[3] = tck1
let r[4] = tck9
let i = 0
let nl = 0
while i < 16
  if i <> 5
    let vq = v(qx$&i)
    if vq[length(vq)-1] > vh
      let nl = nl + 1
    end
  end
  let i = i + 1
end
let r[8] = nl
destroy all
setplot const
if r[7] < tstop*0.999
  let bad = bad + 1
end
if r[3] < 0
  let bad = bad + 1
end
if r[4] < 0
  let bad = bad + 1
end
if r[2] < 0
  let bad = bad + 1
end
let visl_idle = r[0]
let te = (r[4] - r[3])/0.8
let t0n = r[2] - te/2 + tdelc
let tbank = r[3]
let tedge_ps = te*1e12
let nbr_low = r[8]
alterparam t0 = $&t0n
alterparam tedge = $&te
alterparam vck = $&visl_idle
* --- 2) balance skew: the bracket's ends, then 14 halvings
let lo = -1e-12
let hi = 1e-12
let k = 0
while k < 16
  if k = 0
    let sk = lo
  end
  if k = 1
    let sk = hi
  end
  if k > 1
    let sk = (lo + hi)/2
  end
  alterparam skew = $&sk
  reset
  run
  let tt = time
  let r[7] = tt[length(tt)-1]
  let vq = v(qx5)
  let r[5] = vq[length(vq)-1]
  destroy all
  setplot const
  if r[7] < tstop*0.999
    let bad = bad + 1
  end
  let qh = 0
  if r[5] > visl_idle/2
    let qh = 1
  end
  if k = 0
    if qh = 1
      let bad = bad + 1
    end
  end
  if k = 1
    if qh = 0
      let bad = bad + 1
    end
  end
  if k > 1
    if qh = 1
      let hi = sk
    else
      let lo = sk
    end
  end
  let k = k + 1
end
let s0 = (lo + hi)/2
let s0_ps = s0*1e12
* --- 3) delays on the plateau
let ds = vector(6)
let ds[0] = 0.01e-12
let ds[1] = 0.02e-12
let ds[2] = 0.05e-12
let ds[3] = 0.1e-12
let ds[4] = 0.2e-12
let ds[5] = 0.3e-12
let dl = vector(6)
let vedge = vector(6)
let vmin = vector(6)
let j = 0
while j < 6
  let sk = s0 + ds[j]
  alterparam skew = $&sk
  reset
  run
  let tt = time
  let r[7] = tt[length(tt)-1]
  let tpre = t0n
  let tw1 = tbank - 0.2e-9
  let tw2 = t0n + 3e-9
  let vpre = -1
  let vlow = -1
  meas tran vpre find v(isl) at=$&tpre
  meas tran vlow min v(isl) from=$&tw1 to=$&tw2
  let vh = vpre/2
  let db = -1
  meas tran db trig v(sn5) val=$&vh rise=1 targ v(qx5) val=$&vh rise=1
  let r[0] = vpre
  let r[1] = vlow
  let r[6] = db
  destroy all
  setplot const
  if r[7] < tstop*0.999
    let bad = bad + 1
  end
  if r[6] <= 0
    let bad = bad + 1
  end
  if r[0] <= 0
    let bad = bad + 1
  end
  if r[1] <= 0
    let bad = bad + 1
  end
  let dl[j] = r[6]
  let vedge[j] = r[0]
  let vmin[j] = r[1]
  let j = j + 1
end
if bad > 0
  echo tau: a transient stopped, a measure failed or the bracket did not hold the balance skew: no figures
  quit 1
end
print s0_ps tedge_ps nbr_low
let j = 0
while j < 6
  let d = dl[j]*1e12
  echo dl_ps_$&j = $&d
  let j = j + 1
end
* local slopes, their spread, and tau on the plateau
let sl = vector(5)
let j = 0
while j < 5
  let sl[j] = -1e12*(dl[j+1] - dl[j])/(ln(ds[j+1]) - ln(ds[j]))
  let s = sl[j]
  echo slope_$&j = $&s
  let j = j + 1
end
let plateau_spread_pct = 100*(vecmax(sl) - vecmin(sl))/vecmin(sl)
let visl_idle_v = visl_idle
let visl_edge_v = vedge[3]
let droop_mv = (visl_idle - vmin[3])*1e3
print plateau_spread_pct visl_idle_v visl_edge_v droop_mv
if plateau_spread_pct <= 3
  let x = ln(ds)
  let tau_ps = -1e12*(mean(x*dl) - mean(x)*mean(dl))/(mean(x*x) - mean(x)*mean(x))
  print tau_ps
else
  echo tau: the local slopes spread by more than 3%: no plateau, no tau_ps
end
.endc
.end
