Ridge balance: balance skew of one latch against the observe select and its XOR partner's state
* F1: latch 4's balance skew (the SN-RN skew at which it resolves either way, found by bisection)
* with SEL = 4 (observed), SEL = 5 (its level-1 partner observed) and SEL = 12 (the far half).
* F4: the same with SEL = 12 and its level-1 XOR partner, latch 5, forced to resolve 0, then 1
* (its RN, then its SN, 200 ps late). Otherwise latch 5 gets the bank clock edge on both inputs.
* One bank, rebuilt with split clocks around ridge_array16 and ridge_bank_trees; the other 14
* latches are clocked from the bank net through the bank's own buffer.
* Noise unit: a separate copy of the noise bench's circuit (one latch, Q tied to QB, its loads)
* gives the per-node white noise current in_na (.noise, an estimate); the balance skew's shift
* when in_na is injected at latch 4's Q, times sqrt(2) (both nodes' noise acts on the decision), is
* sigma_n_ps, the noise expressed as skew. Shifts are printed in ps and over sigma_n_ps.
* Prints: bal_sel_j_ps bal_sel_j1_ps bal_sel_far_ps bal_n0_ps bal_n1_ps sigma_n_ps sel_shift_ps
* neighbour_shift_ps sel_shift_sigma neighbour_shift_sigma in_na
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice
.include circuit/ridge_array16.spice
.include circuit/ridge_bank.spice

.param visl=0.95 skew=0 t0=1n tedge=80p s0=0 s1=0 s2=0 s3=0 nsk=0 iinj=0
* --- island: code 0 from a bench supply through 100 ohm into 30 pF of cap_cmim and the bank's decoupling
Vsup vsup 0 {visl}
Rsup vsup isl 100
xcl isl 0 cap_cmim w=100u l=100u m=2
XMDEC 0 isl 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=40   ; the bank's MOS decoupling, as in ridge_bank
* --- bank clock: bench edge through 100 ohm into the bank's own clock buffer
Vck ck_s 0 pwl(0 0 {t0-150p} 0 {t0-150p+tedge} {visl})
Rck ck_s ck 100
xck ck ckl isl 0 ridge_bank_ckbuf   ; the bank clock buffer of ridge_bank
* --- latch 4 (under test): SN at t0, RN 'skew' later; latch 5 (partner): RN 'nsk' later
Vsn sn_s 0 pwl(0 0 {t0} 0 {t0+tedge} {visl})
Vrn rn_s 0 pwl(0 0 {t0+skew} 0 {t0+skew+tedge} {visl})
Rsn sn_s sn4 100
Rrn rn_s rn4 100
Vpsn psn_s 0 pwl(0 0 {t0+max(-nsk,0)} 0 {t0+max(-nsk,0)+tedge} {visl})
Vprn prn_s 0 pwl(0 0 {t0+max(nsk,0)} 0 {t0+max(nsk,0)+tedge} {visl})
Rpsn psn_s sn5 100
Rprn prn_s rn5 100
Iinj 0 q4x dc {iinj}
Vpr q4x xa.q4 0
xa ckl ckl ckl ckl sn4 sn5 ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl
+ ckl ckl ckl ckl rn4 rn5 ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl
+ qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ isl 0 ridge_array16
* --- the bank's trees; selects from the bench through 1 kohm
Vs0 s0_s 0 {s0*visl}
Rs0 s0_s sel0 1k
Vsb0 sb0_s 0 {(1-s0)*visl}
Rsb0 sb0_s selb0 1k
Vs1 s1_s 0 {s1*visl}
Rs1 s1_s sel1 1k
Vsb1 sb1_s 0 {(1-s1)*visl}
Rsb1 sb1_s selb1 1k
Vs2 s2_s 0 {s2*visl}
Rs2 s2_s sel2 1k
Vsb2 sb2_s 0 {(1-s2)*visl}
Rsb2 sb2_s selb2 1k
Vs3 s3_s 0 {s3*visl}
Rs3 s3_s sel3 1k
Vsb3 sb3_s 0 {(1-s3)*visl}
Rsb3 sb3_s selb3 1k
xt qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ par obs sel0 selb0 sel1 selb1 sel2 selb2 sel3 selb3 isl 0 ridge_bank_trees
* --- noise unit (separate supply): one latch at its metastable point, as in the noise bench
Vnsup nisl 0 {visl}
Rnsn nisl nsn 1k
Rnrn nisl nrn 1k
xnl nsn nrn nq nqb nisl 0 ridge_latch
Vntie nq nqb 0
Inin 0 nq dc 0 ac 1
xntq nq nqx nqo nisl 0 ridge_tap
xntb nqb nbx nbo nisl 0 ridge_tap
xntn nisl nnx nno nisl 0 ridge_tap
xnx1 nqx nnx ny1 nisl 0 ridge_xor2
xns1 nbx nnx nys1 nisl 0 ridge_xor2
xnx2 ny1 0 ny2 nisl 0 ridge_xor2
xns2 nys1 0 nys2 nisl 0 ridge_xor2
xngq nqo nm0 nisl 0 nisl 0 ridge_tgate
xngb nbo nd0 nisl 0 nisl 0 ridge_tgate

.options method=gear reltol=1e-4
.control
set num_threads=1
let inj = vector(2)
* --- noise unit: in_na as in the noise bench
ac dec 20 1k 100G
let zm = mag(v(nq))
meas ac r0 find zm at=1e3
let zh = r0/sqrt(2)
meas ac fp when zm=zh fall=1
noise v(nq) Inin dec 10 1k 100G
setplot noise1
let sin2 = inoise_spectrum*inoise_spectrum
let f1 = real(frequency[50])
let f2 = real(frequency[60])
let bw = (f2*sin2[60] - f1*sin2[50])/(f2 - f1)
let rr = ac1.r0
let ff = ac1.fp
let innoise = (1/(2*rr))*sqrt(2*bw*rr*rr*1.5708*ff)
let inj[0] = innoise
* results kept in the constant plot
setplot const
let res = vector(6)
let edge = 0
save v(q4x) v(isl)
* conditions: 0 SEL=4, 1 SEL=5, 2 SEL=12, 3 SEL=12 partner 0, 4 SEL=12 partner 1, 5 SEL=12 + in_na
* Condition 2 (the reference) is bisected first over +-20 ps (15 steps, 1.2 fs); conditions 0, 1, 3
* and 4 over the reference +-0.5 ps (9 steps, 2 fs), condition 5 over the reference +-20 ps (15 steps),
* each after checking that its bracket's ends resolve opposite ways.
let order = vector(6)
let order[0] = 2
let order[1] = 0
let order[2] = 1
let order[3] = 3
let order[4] = 4
let order[5] = 5
let k = 0
while k < 6
  let c = order[k]
  let sv0 = 0
  let sv2 = 1
  let sv3 = 1
  let nk = 0
  let ij = 0
  if c = 0
    let sv3 = 0
  end
  if c = 1
    let sv0 = 1
    let sv3 = 0
  end
  if c = 3
    let nk = 200e-12
  end
  if c = 4
    let nk = -200e-12
  end
  if c = 5
    let ij = inj[0]
  end
  alterparam s0 = $&sv0
  alterparam s2 = $&sv2
  alterparam s3 = $&sv3
  alterparam nsk = $&nk
  alterparam iinj = $&ij
  if k = 0
    let lo = -20e-12
    let hi = 20e-12
    let nit = 15
  end
  if k = 5
    let lo = res[2]*1e-12 - 20e-12
    let hi = res[2]*1e-12 + 20e-12
    let nit = 15
  end
  if k > 0
    if k < 5
      let lo = res[2]*1e-12 - 0.5e-12
      let hi = res[2]*1e-12 + 0.5e-12
      let nit = 9
    end
    alterparam skew = $&lo
    reset
    tran 10p 3.5n 0 20p
    meas tran qend find v(q4x) at=3.4n
    if qend < 0.475
      let edge = 1
    end
    destroy all
    alterparam skew = $&hi
    reset
    tran 10p 3.5n 0 20p
    meas tran qend find v(q4x) at=3.4n
    if qend > 0.475
      let edge = 1
    end
    destroy all
  end
  let it = 0
  while it < nit
    let mid = (lo + hi)/2
    alterparam skew = $&mid
    reset
    tran 10p 3.5n 0 20p
    meas tran qend find v(q4x) at=3.4n
    if qend > 0.475
      let lo = mid
    else
      let hi = mid
    end
    destroy all
    let it = it + 1
  end
  let res[c] = (lo + hi)/2*1e12
  if k = 0
    if hi > 19.9e-12
      let edge = 1
    end
    if lo < -19.9e-12
      let edge = 1
    end
  end
  let k = k + 1
end
* a balance skew outside its bracket: print nothing then
if edge > 0
  echo balance: a balance skew lies outside its bracket, no figures
  quit 1
end
let bal_sel_j_ps = res[0]
let bal_sel_j1_ps = res[1]
let bal_sel_far_ps = res[2]
let bal_n0_ps = res[3]
let bal_n1_ps = res[4]
let sigma_n_ps = sqrt(2)*abs(res[5] - res[2])
let d1 = abs(res[0] - res[2])
let d2 = abs(res[1] - res[2])
let d3 = abs(res[0] - res[1])
let sel_shift_ps = d1
if d2 > sel_shift_ps
  let sel_shift_ps = d2
end
if d3 > sel_shift_ps
  let sel_shift_ps = d3
end
let neighbour_shift_ps = abs(res[4] - res[3])
let sel_shift_sigma = sel_shift_ps/sigma_n_ps
let neighbour_shift_sigma = neighbour_shift_ps/sigma_n_ps
print bal_sel_j_ps bal_sel_j1_ps bal_sel_far_ps bal_n0_ps bal_n1_ps sigma_n_ps
print sel_shift_ps neighbour_shift_ps sel_shift_sigma neighbour_shift_sigma
let in_na = inj[0]*1e9
print in_na
.endc
.end
