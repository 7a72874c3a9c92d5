Ridge latch_m: regeneration time constant of one latch against its cross-coupled width multiple
* Hand-written (no part of this deck is generated); one bench, its rows in signoff/ridge.toml or benches/recorded/.
* One ridge_latch with its real loads: a ridge_tap on each output; Q's T1 drives a level-1 XOR input
* and QB's T1 a shadow XOR input, each XOR loaded by one input of a next-level XOR; each T2 drives one
* observe-tree TG (Q side on, QB side its dummy). Island held at 0.95 V less 30 mV of edge droop.
* SN rises first, RN 'skew' later (both 80 ps edges through 1 kohm, the bank buffer's output
* resistance): Q resolves low. Delay is read from the SN edge (50%) to T1(Q) crossing VISL/2.
* Reading (Ridge design review, R9), for each width multiple mx: the balance skew s0 (RN after SN at
* which the latch resolves either way) by bisection over +-1 ps (14 halvings, 0.12 fs); then the
* delays at s0 + 0.01, 0.02, 0.05, 0.1, 0.2 and 0.3 ps; the local slopes between neighbouring skews
* (ps per e-fold of skew), their largest relative spread ((max - min)/min), and tau = the
* least-squares slope over the six points, printed only if the spread is at most 3%.
* The chosen mx (mxc, 8) first: s0_ps, dl_ps_0..5, slope_0..4, plateau_spread_pct, tau_ps. Then for
* mx = 1, 2, 4, 8: s0_mN_ps, slope_mN_0..4, plateau_spread_mN_pct, tau_mN_ps (mxall = 0: the chosen
* mx alone, for a sweep of the island voltage with --at visl=...).
* Then, at each mx and an island of 1.2 V, the charge drawn per rising and falling clock edge by one
* latch unit (latch, 2 taps, their XOR inputs), split into island and clock-input parts: qrise_fc,
* qfall_fc, qclk_fc at the chosen mx, qrise_mN_fc, qfall_mN_fc, qclk_mN_fc for the others.
* A transient that stops before its end, a failed measure, or a bracket whose ends do not resolve
* opposite ways prints no figure.
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice

.param visl=0.92 skew=10p mx=4 tr=80p t0=1n tf=20n
.param mxc=8
* mxall = 0: the chosen mx alone (the island-voltage sweep of the design notes); 1: also mx = 1, 2, 4, 8
.param mxall=1
.csparam mxchosen={mxc}
.csparam nmx={1+4*mxall}
.csparam vislc={visl}
* island and its local decoupling (the bank's MOS decoupling, seen through the grid)
Visl vsrc 0 {visl}
Rgrid vsrc isl 5
Cdec isl 0 10p
* clocks: SN first, RN skew later; high (evaluate) from t0 to tf, low (reset) around it
Vsn sn_s 0 pwl(0 0 {t0} 0 {t0+tr} {visl} {tf} {visl} {tf+tr} 0)
Vrn rn_s 0 pwl(0 0 {t0+skew} 0 {t0+skew+tr} {visl} {tf+skew} {visl} {tf+skew+tr} 0)
Rsn sn_s sn 1k
Rrn rn_s rn 1k
* the latch under test and its loads
xl sn rn q qb isl 0 ridge_latch mx={mx}
xtq q qx qo isl 0 ridge_tap
xtb qb bx bo isl 0 ridge_tap
* neighbour tap, static (its latch held in reset: T1 low), as the other XOR input
xtn isl nx no isl 0 ridge_tap
xx1 qx nx y1 isl 0 ridge_xor2
xs1 bx nx ys1 isl 0 ridge_xor2
xx2 y1 0 y2 isl 0 ridge_xor2
xs2 ys1 0 ys2 isl 0 ridge_xor2
* observe tree, level 1: Q's T2 through an on TG, QB's T2 through its dummy, each joined by an off sibling
xgq qo m0 isl 0 isl 0 ridge_tgate
xgqs no m0 0 isl isl 0 ridge_tgate
xgb bo d0 isl 0 isl 0 ridge_tgate
xgbs no d0 0 isl isl 0 ridge_tgate

* Newton's tolerance: the imbalance a 0.01 ps skew leaves is ~0.1 mV, at reltol = 1e-4 of the nodes'
* ~0.9 V, so that the local slopes spread by up to 4% from the solver alone (design notes: tau
* read on its plateau); 1e-6 holds them within about 1%
.options method=gear reltol=1e-6
.control
set num_threads=1
setplot const
let tstop = 7e-9
let bad = 0
* r: 0 last time point, 1 QX at the end, 2 delay
let r = vector(3)
let ds = vector(6)
let ds[0] = 0.01e-12
let ds[1] = 0.02e-12
let ds[2] = 0.05e-12
let ds[3] = 0.1e-12
let ds[4] = 0.2e-12
let ds[5] = 0.3e-12
let x = ln(ds)
let mxs = vector(5)
let mxs[0] = mxchosen
let mxs[1] = 1
let mxs[2] = 2
let mxs[3] = 4
let mxs[4] = 8
let s0s = vector(5)
let spreads = vector(5)
let taus = vector(5)
let dls = vector(30)
let sls = vector(25)
let dl = vector(6)
let sl = vector(5)
let vh = vislc/2
let jm = 0
while jm < nmx
  let mcur = mxs[jm]
  alterparam mx = $&mcur
* --- balance skew: the bracket's ends, then 14 halvings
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
    tran 2p 7n 0 2p
    let tt = time
    let r[0] = tt[length(tt)-1]
    let vq = v(qx)
    let r[1] = vq[length(vq)-1]
    destroy all
    setplot const
    if r[0] < tstop*0.999
      let bad = bad + 1
    end
    let qh = 0
    if r[1] > vh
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
  let s0s[jm] = s0
* --- delays on the plateau
  let j = 0
  while j < 6
    let sk = s0 + ds[j]
    alterparam skew = $&sk
    reset
    tran 2p 7n 0 2p
    let tt = time
    let r[0] = tt[length(tt)-1]
    let db = -1
    meas tran db trig v(sn) val=$&vh rise=1 targ v(qx) val=$&vh rise=1
    let r[2] = db
    destroy all
    setplot const
    if r[0] < tstop*0.999
      let bad = bad + 1
    end
    if r[2] <= 0
      let bad = bad + 1
    end
    let dl[j] = r[2]
    let dls[6*jm + j] = r[2]
    let j = j + 1
  end
  let j = 0
  while j < 5
    let sl[j] = -(dl[j+1] - dl[j])/(ln(ds[j+1]) - ln(ds[j]))
    let sls[5*jm + j] = sl[j]
    let j = j + 1
  end
  let spreads[jm] = 100*(vecmax(sl) - vecmin(sl))/vecmin(sl)
  let taus[jm] = -(mean(x*dl) - mean(x)*mean(dl))/(mean(x*x) - mean(x)*mean(x))
  let jm = jm + 1
end
* --- charge per edge at each mx and a 1.2 V island; rising at 1 ns, falling at 6 ns
let qs = vector(15)
alterparam visl = 1.2
alterparam skew = 10p
alterparam tf = 6n
let jm = 0
while jm < nmx
  let mcur = mxs[jm]
  alterparam mx = $&mcur
  reset
  tran 5p 11n 0 5p
  let tt = time
  let r[0] = tt[length(tt)-1]
  let qr = 1
  let qc = 1
  let qc2 = 1
  let qf = 1
  meas tran qr integ i(Visl) from=0.9n to=5.9n
  meas tran qc integ i(Vsn) from=0.9n to=5.9n
  meas tran qc2 integ i(Vrn) from=0.9n to=5.9n
  meas tran qf integ i(Visl) from=5.9n to=10.9n
  let qs[3*jm] = -(qc + qc2)*1e15
  let qs[3*jm + 1] = -qr*1e15 - (qc + qc2)*1e15
  let qs[3*jm + 2] = -qf*1e15
  destroy all
  setplot const
  if r[0] < 11e-9*0.999
    let bad = bad + 1
  end
  if qs[3*jm + 1] <= 0
    let bad = bad + 1
  end
  let jm = jm + 1
end
if bad > 0
  echo latch_m: a transient stopped, a measure failed or a bracket did not hold the balance skew: no figures
  quit 1
end
* --- the chosen mx
let s0_ps = s0s[0]*1e12
print s0_ps
let j = 0
while j < 6
  let d = dls[j]*1e12
  echo dl_ps_$&j = $&d
  let j = j + 1
end
let j = 0
while j < 5
  let s = sls[j]*1e12
  echo slope_$&j = $&s
  let j = j + 1
end
let plateau_spread_pct = spreads[0]
print plateau_spread_pct
if spreads[0] <= 3
  let tau_ps = taus[0]*1e12
  print tau_ps
else
  echo latch_m: the local slopes spread by more than 3% at the chosen mx: no plateau, no tau_ps
end
let qclk_fc = qs[0]
let qrise_fc = qs[1]
let qfall_fc = qs[2]
print qclk_fc qrise_fc qfall_fc
* --- mx = 1, 2, 4, 8
let jm = 1
while jm < nmx
  let mcur = mxs[jm]
  set nm = "m$&mcur"
  let a = s0s[jm]*1e12
  echo s0_{$nm}_ps = $&a
  let j = 0
  while j < 5
    let s = sls[5*jm + j]*1e12
    echo slope_{$nm}_$&j = $&s
    let j = j + 1
  end
  let a = spreads[jm]
  echo plateau_spread_{$nm}_pct = $&a
  if spreads[jm] <= 3
    let a = taus[jm]*1e12
    echo tau_{$nm}_ps = $&a
  end
  let a = qs[3*jm]
  echo qclk_{$nm}_fc = $&a
  let a = qs[3*jm + 1]
  echo qrise_{$nm}_fc = $&a
  let a = qs[3*jm + 2]
  echo qfall_{$nm}_fc = $&a
  let jm = jm + 1
end
.endc
.end
