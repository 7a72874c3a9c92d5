Ridge latch_m: regeneration time constant of one latch against its cross-coupled width multiple
* One ridge_latch with its real loads: a ridge_tap on each output; Q's T1 drives a level-1 XOR input
* and QB's T1 a shadow XOR input, each XOR loaded by one input of a next-level XOR; each T2 drives one
* observe-tree TG (Q side on, QB side its dummy). Island held at 0.95 V less 30 mV of edge droop.
* SN rises first, RN 'skew' later (both 80 ps edges through 1 kohm, the bank buffer's output
* resistance): Q resolves low. Delay is read from the SN edge (50%) to T1(Q) crossing VISL/2.
* tau = -d(delay)/d(ln skew), least squares over skews 1..100 ps, for mx = 1, 2, 4, 8.
* Then, at the chosen mx and an island of 1.2 V, the charge drawn per rising and falling clock edge
* by one latch unit (latch, 2 taps, their XOR inputs), split into island and clock-input parts.
* Prints: tau_m1_ps tau_m2_ps tau_m4_ps tau_m8_ps, tau_ps (chosen mx), qrise_fc, qfall_fc,
* qclk_fc (clock-input part of the rising edge), all per latch unit.
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice

.param visl=0.92 skew=10p mx=4 tr=80p t0=1n tf=6n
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

.options method=gear reltol=1e-4
.control
set num_threads=1
let skews = vector(7)
let skews[0] = 1e-12
let skews[1] = 2e-12
let skews[2] = 5e-12
let skews[3] = 10e-12
let skews[4] = 20e-12
let skews[5] = 50e-12
let skews[6] = 100e-12
let mxs = vector(4)
let mxs[0] = 1
let mxs[1] = 2
let mxs[2] = 4
let mxs[3] = 8
let taus = vector(4)
let dl = vector(7)
let j = 0
while j < 4
  let i = 0
  while i < 7
    let mcur = mxs[j]
    let scur = skews[i]
    alterparam mx = $&mcur
    alterparam skew = $&scur
    reset
    tran 2p 4n 0 2p
    meas tran tsn when v(sn)=0.46 rise=1
    meas tran tq when v(qx)=0.46 rise=1
    let dl[i] = tq - tsn
    destroy all
    let i = i + 1
  end
  let x = ln(skews)
  let n = 7
  let sx = n*mean(x)
  let sy = n*mean(dl)
  let sxy = n*mean(x*dl)
  let sxx = n*mean(x*x)
  let taus[j] = -(n*sxy - sx*sy)/(n*sxx - sx*sx)
  print dl
  let j = j + 1
end
let tau_m1_ps = taus[0]*1e12
let tau_m2_ps = taus[1]*1e12
let tau_m4_ps = taus[2]*1e12
let tau_m8_ps = taus[3]*1e12
print tau_m1_ps tau_m2_ps tau_m4_ps tau_m8_ps
let tau_ps = taus[2]*1e12
print tau_ps
* --- charge per edge at mx = 4 and a 1.2 V island; one full cycle, rising at 1 ns, falling at 201 ns
alterparam mx = 4
alterparam visl = 1.2
alterparam skew = 10p
reset
tran 5p 11n 0 5p
meas tran qr integ i(Visl) from=0.9n to=5.9n
meas tran qc integ i(Vsn) from=0.9n to=5.9n
meas tran qc2 integ i(Vrn) from=0.9n to=5.9n
meas tran qf integ i(Visl) from=5.9n to=10.9n
let qclk_fc = -(qc + qc2)*1e15
let qrise_fc = -qr*1e15 + qclk_fc
let qfall_fc = -qf*1e15
print qclk_fc qrise_fc qfall_fc
.endc
.end
