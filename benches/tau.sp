Ridge tau: regeneration time constant of one latch inside its array, all eight banks clocked, code 0
* Latch 5 of a test bank (interior unit, away from the edge dummies) gets its SN and RN from two
* bench sources with the bank clock's edge, RN 'skew' after SN, aligned with the bank clock net that
* clocks the other 15 latches; seven more ridge_bank instances are clocked from the same top tree,
* so the island droops as it does in the macro on the rising edge.
* The test bank is ridge_bank rebuilt with split clocks from its inner levels: ridge_bank_ckbuf,
* ridge_array16 and ridge_bank_trees (every tree on the taps).
* Island: ridge_regulator at code 0 (TRIM = 000), from VDDA = {vdda}, VREF 0.6 V through 1 kohm and
* 2 uA drawn from IBIAS; on the ns scale of the edge its cap_cmim and the banks' MOS decoupling supply
* the charge. Without mismatch (the row runs no samples) the other latches resolve late or sit
* metastable; their current is part of the droop. Clock levels and thresholds follow the island
* voltage that the regulator makes (visl_v, printed).
* Delay: SN5 edge (50%) to T1(Q5) crossing VISL/2. tau_ps = -d(delay)/d(ln skew), least squares over
* skews 1..100 ps. Also printed: tau_small_ps (slope over 1..10 ps, nearest the small-signal value)
* and droop_mv, the island's fall on the rising edge.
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

.param visl=0.95 skew=10p t0=1.5n tedge=80p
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
* --- top clock tree: the bench drives the tree net through 100 ohm, 80 ps edges, high from t0
Vck ck_s 0 pwl(0 0 1n 0 {1n+tedge} {visl})
Rck ck_s ckt 100
Cwckt ckt 0 40f   ; estimated wire load of the top tree, as in ridge_core
xb1 ckt par1 obs1 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank
xb2 ckt par2 obs2 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank
xb3 ckt par3 obs3 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank
xb4 ckt par4 obs4 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank
xb5 ckt par5 obs5 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank
xb6 ckt par6 obs6 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank
xb7 ckt par7 obs7 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank
* --- test bank: ridge_bank's clock buffer, array and trees, latch 5's clocks split
xck ckt ckl isl 0 ridge_bank_ckbuf   ; the bank clock buffer of ridge_bank
* latch 5: SN and RN from the bench, the bank net's edge, through 100 ohm
Vsn sn_s 0 pwl(0 0 {t0} 0 {t0+tedge} {visl})
Vrn rn_s 0 pwl(0 0 {t0+skew} 0 {t0+skew+tedge} {visl})
Rsn sn_s sn5 100
Rrn rn_s rn5 100
xa ckl ckl ckl ckl ckl sn5 ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl
+ ckl ckl ckl ckl ckl rn5 ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl
+ qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ isl 0 ridge_array16
* the bank's own trees on the taps (select 0)
xt qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ par0 obs0 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank_trees
XMDEC 0 isl 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=40   ; the bank's MOS decoupling, as in ridge_bank

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(isl) v(ckl) v(sn5) v(qx5)
let thr = vector(2)
* align latch 5's SN with the bank net: find the bank net's 50% time first
tran 5p 2.5n 0 5p
meas tran visl_v find v(isl) at=0.9n
let vh = visl_v/2
let v1 = visl_v/10
let v9 = visl_v*0.9
meas tran tck when v(ckl)=$&vh rise=1
meas tran tck1 when v(ckl)=$&v1 rise=1
meas tran tck9 when v(ckl)=$&v9 rise=1
let te = (tck9 - tck1)/0.8
let t0n = tck - te/2
alterparam t0 = $&t0n
alterparam tedge = $&te
alterparam visl = $&visl_v
let thr[0] = vh
let edge_ps = te*1e12
echo aligned: bank net 0-100% edge $&edge_ps ps
destroy all
let skews = vector(7)
let skews[0] = 1e-12
let skews[1] = 2e-12
let skews[2] = 5e-12
let skews[3] = 10e-12
let skews[4] = 20e-12
let skews[5] = 50e-12
let skews[6] = 100e-12
let dl = vector(7)
let droopv = vector(2)
let i = 0
while i < 7
  let scur = skews[i]
  alterparam skew = $&scur
  reset
  tran 10p 4n 0 20p
  let hv = thr[0]
  meas tran tsn when v(sn5)=$&hv rise=1
  meas tran tq when v(qx5)=$&hv rise=1
  let dl[i] = tq - tsn
  if i = 3
    meas tran vpre find v(isl) at=0.9n
    meas tran vmin min v(isl) from=1n to=2.5n
    let droopv[0] = (vpre - vmin)*1e3
  end
  destroy all
  let i = i + 1
end
print dl
let x = ln(skews)
let n = 7
let tau_ps = -1e12*(mean(x*dl) - mean(x)*mean(dl))/(mean(x*x) - mean(x)*mean(x))
let tau_small_ps = 1e12*(dl[0] - dl[3])/ln(10)
let droop_mv = droopv[0]
print tau_ps tau_small_ps droop_mv
let visl_v = thr[0]*2
print visl_v
.endc
.end
