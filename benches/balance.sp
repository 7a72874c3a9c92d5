Ridge balance: balance skew of one latch against the observe select and its XOR partner's state
* Hand-written (no part of this deck is generated); one bench, its rows in signoff/ridge.toml or benches/recorded/.
* F1: latch 4's balance skew (the SN-RN skew at which it resolves either way, found by bisection)
* with SEL = 4 (observed), SEL = 5 (its level-1 partner observed) and SEL = 12 (the far half).
* F4: the same with SEL = 12 and its level-1 XOR partner, latch 5, forced to resolve 0, then 1
* (its RN, then its SN, 200 ps late). Otherwise latch 5 gets the bank clock edge on both inputs.
* One bank, rebuilt with split clocks around ridge_array16 and ridge_bank_trees; the other 14
* latches are clocked from the bank net through the bank's own buffer.
* Noise as skew (sigma_n, review R11), two parts added in quadrature:
*  - evaluate: a differential noise unit (a separate copy of the noise bench's copy B: one latch
*    with its loads, Q and QB joined at DC only) gives gd, the regenerating mode's conductance, and
*    vnd^2 = Bd * integral |Zd|^2 df, the variance of the equivalent initial Q - QB offset that its
*    white noise (.noise, an estimate) leaves from the release on. The per-node current whose
*    offset times sqrt(2) is vnd, in_d = sqrt(2) vnd / |Zd(0)|, is injected at latch 4's Q as a
*    step at its SN edge (t0), so that it acts on the regeneration only and sets no offset through
*    the clock PMOS during reset; the balance skew's shift, times sqrt(2) (both nodes' noise acts
*    on the decision), is sigma_n_eval_ps. The joined node's in_na (the noise bench's copy A, the
*    macro's sizing; it shorts the Q-QB coupling) is printed beside it, with the evaluate part it
*    would give (sigma_n_eval_joined_ps, scaled: the shift is linear in the current).
*  - reset: the reset devices' white noise, a current at latch 4's Q-QB port (from QB into Q) while
*    the clock PMOS hold Q and QB and while they turn off, acting on the decision through its
*    impulse sensitivity h(t) (skew per unit of differential charge injected at t):
*      sigma_n_reset^2 = (Br/2) * integral of h(t)^2 dt, from -inf to tsw,
*    Br the port's one-sided current density (A^2/Hz, as ngspice's .noise gives it: a resistor's is
*    4kT/R; the two-sided density Br/2 is the white current's autocorrelation weight). Br: .noise of
*    latch 4 in the array in reset (the circuit's state at t = 0), input-referred to a 1 A ac
*    current from QB into Q, its white part from 100 MHz and 1 GHz as in the noise bench (excess
*    noise of every device inside it: gamma_reset = Br / (4kT gr), gr = Re(Y) of the port; per node
*    2 Br, the noise bench's sn_reset). tsw = t0 + tedge/2, where SN's source crosses VISL/2: the
*    S-curve's switch from the reset's density to the evaluate one (the evaluate part, above,
*    starts at t0). h(t): a small differential charge (a 2 ps pulse from QB into Q, 4 uA, 12 uA at
*    100 ps and more before the edge) at times tp over the SN edge, each run at the reference
*    balance skew; the decision's linear response (Q - QB at the time tm when a run 'dsk' below
*    balance last rises through 50 mV) over that of a skew step (runs +-dsk, dsk = 0.2 ps) gives
*    each pulse's skew. The integral: trapezoids over the pulses' centres up to tsw (one centre on
*    it), and before the first (300 ps before the edge, the port a plain RC there) h(first)^2 tau/2,
*    tau = Cd/gr of the port in reset (Cd = Im(Y)/(2 pi f) of the same ac current, at 100 MHz,
*    printed at 10 MHz and 1 GHz too); tau_scan_ps, the decay of h over the pulses 300 to 100 ps
*    before the edge (least squares on ln h), is checked against it (within 1.5x either way).
*    Linearity is checked (even part of the +-dsk response under 10%, each pulse's response within
*    3 times dsk's); else no figures. The scan is echoed (scan <tp, ps> <ps per mV>); t_rel_ps and
*    reset_ps_per_mv are its largest weight. sigma_n_reset_pulse_ps is the weight used before
*    (that largest h times sqrt(kT Cd): one charge sample at the release, no excess noise).
*    sigma_n_eval_h_ps, a cross-check of the evaluate part (not in sigma_n): (Bd/2) * integral of
*    h^2 from tsw on, Bd the differential unit's white density, pulses out to 350 ps (12 and
*    24 uA from 170 ps on) and after the last h(last)^2 tau_e/2, tau_e (tau_eval_scan_ps) the
*    decay of h over the last four pulses. The pulses' responses are read at tm, so the last pulse
*    must lie at least 100 ps before tm (about one regeneration time constant at ss; at tt and ff
*    tm comes about 340 ps after the edge, inside the scan): otherwise the tail's decay is not the
*    regeneration's and the cross-check is not printed.
*  - sigma_n_ps = sqrt(sigma_n_eval_ps^2 + sigma_n_reset_ps^2); shifts are printed in ps and over
*    it. The recorded S-curve (ss, -20 C, mx = 8) read the static evaluate part 1.20x high and the
*    integral's 0.96x (design notes: the noise as skew was inflated).
* Prints: bal_sel_j_ps bal_sel_j1_ps bal_sel_far_ps bal_n0_ps bal_n1_ps sigma_n_eval_ps
* sigma_n_reset_ps sigma_n_ps cd_reset_ff cd10m_ff cd1g_ff ktcd_uv reset_ps_per_mv t_rel_ps
* lin_even sel_shift_ps neighbour_shift_ps sel_shift_sigma neighbour_shift_sigma in_na in_d_na
* sigma_n_eval_joined_ps gr_reset_us br_reset gamma_reset tau_reset_ps tau_scan_ps
* reset_tail_frac sigma_n_reset_pulse_ps sigma_n_eval_h_ps tau_eval_scan_ps
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice
.include circuit/ridge_array16.spice
.include circuit/ridge_bank.spice

.param visl=0.95 skew=0 t0=1n tedge=80p s0=0 s1=0 s2=0 s3=0 nsk=0 iinj=0 ipul=0 tp=0
.csparam tsw_c={tedge/2}
.csparam t0_cs={t0}
* --- island: code 0 from a bench supply through 100 ohm into 30 pF of cap_cmim and the bank's decoupling
Vsup vsup 0 {visl}
Rsup vsup isl 100
xcl isl 0 cap_cmim w=100u l=100u m=2
XMDEC 0 isl 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=160  ; the bank's MOS decoupling, as in ridge_bank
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
* noise-equivalent current at latch 4's Q, from the SN edge on (evaluate only, R11)
Iinj 0 q4x pwl(0 0 {t0} 0 {t0+1p} {iinj})
* differential charge pulse from QB into Q centred on t0+tp (the reset part's h(t)): 2 ps at ipul
Ipul qb4x q4x pwl(0 0 {t0+tp-1p} 0 {t0+tp-0.5p} {ipul} {t0+tp+0.5p} {ipul} {t0+tp+1p} 0)
Vpr q4x xa.q4 0
Vprb qb4x xa.qb4 0
* the Q-QB port of latch 4, for its capacitance in reset (ac only)
Idm qb4x q4x dc 0 ac 1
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
* --- differential noise unit (as the noise bench's copy B): Q and QB joined at DC only by 1 GH
* (open from 1 kHz up), a 1 A ac current from QB into Q drives the regenerating mode
Rdsn nisl dsn 1k
Rdrn nisl drn 1k
xdl dsn drn dq dqb nisl 0 ridge_latch
Ldc dq dqb 1e9
Indm dqb dq dc 0 ac 1
xdtq dq dqx dqo nisl 0 ridge_tap
xdtb dqb dbx dbo nisl 0 ridge_tap
xdtn nisl dnx dno nisl 0 ridge_tap
xdx1 dqx dnx dy1 nisl 0 ridge_xor2
xds1 dbx dnx dys1 nisl 0 ridge_xor2
xdx2 dy1 0 dy2 nisl 0 ridge_xor2
xds2 dys1 0 dys2 nisl 0 ridge_xor2
xdgq dqo dm0 nisl 0 nisl 0 ridge_tgate
xdgqs dno dm0 0 nisl nisl 0 ridge_tgate
xdgb dbo dd0 nisl 0 nisl 0 ridge_tgate
xdgbs dno dd0 0 nisl nisl 0 ridge_tgate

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
let inj[1] = innoise
* the differential unit: gd, the port's white noise Bd and vnd^2 = Bd * integral |Zd|^2 df (the
* variance of the equivalent initial Q - QB offset that white noise from the release leaves); the
* current injected at one node is the one whose offset, i |Zd(0)| / 2, times sqrt(2) (two nodes)
* is vnd: i = sqrt(2) vnd / |Zd(0)| (noise bench: the joined node's in_na overstates it)
setplot ac1
let zdn = v(dq) - v(dqb)
let zdn2 = mag(zdn)*mag(zdn)
let frn = real(frequency)
let zint = 0
let i = 1
while i < length(frn)
  let zint = zint + 0.5*(zdn2[i] + zdn2[i-1])*(frn[i] - frn[i-1])
  let i = i + 1
end
let zdn0 = mag(zdn[0])
noise v(dq,dqb) Indm dec 10 1k 100G
setplot noise3
let sdn2 = inoise_spectrum*inoise_spectrum
let g1 = real(frequency[50])
let g2 = real(frequency[60])
let bdw = (g2*sdn2[60] - g1*sdn2[50])/(g2 - g1)
setplot const
let vndn = sqrt(noise3.bdw*ac1.zint)
let indiff = sqrt(2)*vndn/ac1.zdn0
let inj[0] = indiff
let bdn = noise3.bdw
* --- latch 4's Q-QB port in reset (ac1: dec 20 from 1 kHz; index 80 is 10 MHz, 100 is 100 MHz,
* 120 is 1 GHz)
setplot ac1
let yd = 1/(v(q4x) - v(qb4x))
let cdv = imag(yd)/(2*pi*real(frequency))
let cdr = cdv[100]
let cdr10 = cdv[80]
let cdr1g = cdv[120]
setplot const
let cdm = vector(3)
let cdm[0] = ac1.cdr
let cdm[1] = ac1.cdr10
let cdm[2] = ac1.cdr1g
* the port's conductance in reset and, from .noise, its white current density Br (dec 10 from
* 10 MHz: index 10 is 100 MHz, 20 is 1 GHz; S = A/f + B through both, as in the noise bench)
setplot ac1
let grr = real(yd[100])
noise v(q4x,qb4x) Idm dec 10 10Meg 10G
setplot noise5
let srr2 = inoise_spectrum*inoise_spectrum
let r1 = real(frequency[10])
let r2 = real(frequency[20])
let brr = (r2*srr2[20] - r1*srr2[10])/(r2 - r1)
setplot const
let rst = vector(2)
let rst[0] = ac1.grr
let rst[1] = noise5.brr
* results kept in the constant plot
setplot const
let res = vector(6)
let edge = 0
save v(q4x) v(qb4x) v(isl)
* conditions: 0 SEL=4, 1 SEL=5, 2 SEL=12, 3 SEL=12 partner 0, 4 SEL=12 partner 1, 5 SEL=12 + in_d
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
* --- reset part: linear response of Q - QB at the reference (SEL = 12, noise off) balance skew
alterparam s0 = 0
alterparam s2 = 1
alterparam s3 = 1
alterparam nsk = 0
alterparam iinj = 0
alterparam ipul = 0
let dsk = 0.2e-12
let sref = res[2]*1e-12
* kept in the constant plot: the read time and the three responses
let tmv = 0
let lin = vector(3)
* run B (dsk below balance, Q resolves high) sets tm: its last rise of Q - QB through 50 mV
let sb = sref - dsk
alterparam skew = $&sb
reset
tran 10p 3.5n 0 20p
let vdw = v(q4x) - v(qb4x)
meas tran tm when vdw=0.05 rise=last
let tmv = tm
meas tran vbm find vdw at=$&tmv
let lin[0] = vbm
destroy all
let sa = sref + dsk
alterparam skew = $&sa
reset
tran 10p 3.5n 0 20p
let vdw = v(q4x) - v(qb4x)
meas tran vam find vdw at=$&tmv
let lin[1] = vam
destroy all
alterparam skew = $&sref
reset
tran 10p 3.5n 0 20p
let vdw = v(q4x) - v(qb4x)
meas tran v0m find vdw at=$&tmv
let lin[2] = v0m
destroy all
* volts of Q - QB at tm per second of skew (RN earlier resolves Q high)
let gsk = (lin[0] - lin[1])/(2*dsk)
let lin_even = abs(lin[0] + lin[1] - 2*lin[2])/abs(lin[0] - lin[1])
* differential charge pulses, 2 ps from QB into Q centred on t0 + tp: 4 uA (6 aC, about 0.1 ps at
* ss at the release; smaller pulses and skew steps leave the time grid's own scatter, ~10 fs, at
* ~20% of the signal); 12 uA at 100 ps and more before the edge and at 170 and 220 ps after it,
* 24 uA at 280 and 350 ps, where h is down to a third or less
let nsc = 20
let tps = vector(20)
let amp = vector(20)
let tps[0] = -300e-12
let tps[1] = -250e-12
let tps[2] = -200e-12
let tps[3] = -150e-12
let tps[4] = -100e-12
let tps[5] = -60e-12
let tps[6] = -30e-12
let tps[7] = 0
let tps[8] = 10e-12
let tps[9] = 20e-12
let tps[10] = 30e-12
let tps[11] = 40e-12
let tps[12] = 60e-12
let tps[13] = 80e-12
let tps[14] = 100e-12
let tps[15] = 130e-12
let tps[16] = 170e-12
let tps[17] = 220e-12
let tps[18] = 280e-12
let tps[19] = 350e-12
let j = 0
while j < nsc
  let amp[j] = 4e-6
  if j < 5
    let amp[j] = 12e-6
  end
  if j > 15
    let amp[j] = 12e-6
  end
  if j > 17
    let amp[j] = 24e-6
  end
  let j = j + 1
end
* the pulses of the tail fit (tp <= -100 ps)
let ntl = 5
let wq = vector(20)
let big = 0
let j = 0
while j < nsc
  let tpj = tps[j]
  let ip = amp[j]
  let qp = ip*1.5e-12
  alterparam tp = $&tpj
  alterparam ipul = $&ip
  reset
  tran 10p 3.5n 0 20p
  let vdw = v(q4x) - v(qb4x)
  meas tran vpm find vdw at=$&tmv
  let dvp = vpm - lin[2]
  if abs(dvp) > 3*abs(lin[0] - lin[2])
    let big = 1
  end
  let wq[j] = dvp/gsk/qp
  destroy all
  let j = j + 1
end
alterparam ipul = 0
alterparam tp = 0
* the largest weight (the release); it must lie inside the scan
let jm = 0
let j = 1
while j < nsc
  if wq[j] > wq[jm]
    let jm = j
  end
  let j = j + 1
end
let kt = 1.380649e-23*(273.15+$temp)
let cd_reset_ff = cdm[0]*1e15
let cd10m_ff = cdm[1]*1e15
let cd1g_ff = cdm[2]*1e15
echo balance: reset-weight scan (tp ps from the SN edge's start to the pulse's centre, ps of skew per mV of Q - QB)
let j = 0
while j < nsc
  let tpp = tps[j]*1e12
  let wmv = wq[j]*cdm[0]*1e-3*1e12
  echo scan $&tpp $&wmv
  let j = j + 1
end
if lin_even > 0.1
  echo balance: Q - QB at tm is not linear in skew, no figures
  quit 1
end
if big > 0
  echo balance: a charge pulse moved Q - QB beyond the linear range, no figures
  quit 1
end
if jm = 0
  echo balance: the reset weight peaks at the scan's first point, no figures
  quit 1
end
if jm = nsc - 1
  echo balance: the reset weight peaks at the scan's last point, no figures
  quit 1
end
if cdm[0] <= 0
  echo balance: no differential capacitance in reset, no figures
  quit 1
end
if abs(cdm[1]/cdm[0] - 1) > 0.1
  echo balance: the Q-QB capacitance is not flat from 10 to 100 MHz, no figures
  quit 1
end
if rst[0] <= 0
  echo balance: no conductance at the Q-QB port in reset, no figures
  quit 1
end
if rst[1] <= 0
  echo balance: no white noise at the Q-QB port in reset, no figures
  quit 1
end
let j = 0
while j < ntl
  if wq[j] <= 0
    echo balance: a weight before the edge is not positive, no figures
    quit 1
  end
  let j = j + 1
end
* the port in reset: tau = Cd/gr; h's decay before the edge (least squares on ln h)
let taur = cdm[0]/rst[0]
let ax = 0
let ay = 0
let j = 0
while j < ntl
  let ax = ax + tps[j]/ntl
  let ay = ay + ln(wq[j])/ntl
  let j = j + 1
end
let sxy = 0
let sxx = 0
let j = 0
while j < ntl
  let sxy = sxy + (tps[j] - ax)*(ln(wq[j]) - ay)
  let sxx = sxx + (tps[j] - ax)^2
  let j = j + 1
end
if sxy <= 0
  echo balance: the weight does not grow towards the edge, no figures
  quit 1
end
let taus = sxx/sxy
if taus > 1.5*taur
  echo balance: h decays before the edge more slowly than the port in reset, no figures
  quit 1
end
if taus < taur/1.5
  echo balance: h decays before the edge faster than the port in reset, no figures
  quit 1
end
* integral of h^2: the tail before the first pulse, then trapezoids up to tsw (one centre on it)
let tsw = tsw_c
let htail = wq[0]^2*taur/2
let hint = htail
let onsw = 0
let j = 1
while j < nsc
  if tps[j] <= tsw + 0.1e-12
    let hint = hint + 0.5*(wq[j]^2 + wq[j-1]^2)*(tps[j] - tps[j-1])
    if tps[j] >= tsw - 0.1e-12
      let onsw = 1
    end
  end
  let j = j + 1
end
if onsw = 0
  echo balance: no pulse centred on tsw, no figures
  quit 1
end
let t_rel_ps = tps[jm]*1e12
let reset_ps_per_mv = wq[jm]*cdm[0]*1e-3*1e12
let ktcd_uv = sqrt(kt/cdm[0])*1e6
let sigma_n_reset_ps = sqrt(rst[1]/2*hint)*1e12
let sigma_n_reset_pulse_ps = wq[jm]*sqrt(kt*cdm[0])*1e12
let gr_reset_us = rst[0]*1e6
let br_reset = rst[1]
let gamma_reset = rst[1]/(4*kt*rst[0])
let tau_reset_ps = taur*1e12
let tau_scan_ps = taus*1e12
let reset_tail_frac = htail/hint
* cross-check of the evaluate part by the same integral: (Bd/2) * integral of h^2 from tsw on, Bd
* the differential unit's white density; after the last pulse h(last)^2 tau_e/2, tau_e the decay
* of h over the last four pulses (least squares on ln h)
let hev = 0
let okev = 1
let ax = 0
let ay = 0
let j = nsc - 4
while j < nsc
  if wq[j] <= 0
    let okev = 0
  end
  let j = j + 1
end
if okev > 0
  let j = nsc - 4
  while j < nsc
    let ax = ax + tps[j]/4
    let ay = ay + ln(wq[j])/4
    let j = j + 1
  end
  let sxy = 0
  let sxx = 0
  let j = nsc - 4
  while j < nsc
    let sxy = sxy + (tps[j] - ax)*(ln(wq[j]) - ay)
    let sxx = sxx + (tps[j] - ax)^2
    let j = j + 1
  end
  if sxy >= 0
    let okev = 0
  end
end
if okev > 0
  let taue = -sxx/sxy
  let hev = wq[nsc-1]^2*taue/2
  let j = 1
  while j < nsc
    if tps[j-1] >= tsw - 0.1e-12
      let hev = hev + 0.5*(wq[j]^2 + wq[j-1]^2)*(tps[j] - tps[j-1])
    end
    let j = j + 1
  end
  let sigma_n_eval_h_ps = sqrt(bdn/2*hev)*1e12
  let tau_eval_scan_ps = taue*1e12
end
let bal_sel_j_ps = res[0]
let bal_sel_j1_ps = res[1]
let bal_sel_far_ps = res[2]
let bal_n0_ps = res[3]
let bal_n1_ps = res[4]
let sigma_n_eval_ps = sqrt(2)*abs(res[5] - res[2])
let sigma_n_ps = sqrt(sigma_n_eval_ps^2 + sigma_n_reset_ps^2)
* the evaluate cross-check only where the scan ends at least 100 ps before the read time
let tm_rel_ps = (tmv - t0_cs)*1e12
print tm_rel_ps
if tps[nsc-1] > tmv - t0_cs - 100e-12
  let okev = 0
end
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
print bal_sel_j_ps bal_sel_j1_ps bal_sel_far_ps bal_n0_ps bal_n1_ps
print sigma_n_eval_ps sigma_n_reset_ps sigma_n_ps
print cd_reset_ff cd10m_ff cd1g_ff ktcd_uv reset_ps_per_mv t_rel_ps lin_even
print sel_shift_ps neighbour_shift_ps sel_shift_sigma neighbour_shift_sigma
print gr_reset_us br_reset gamma_reset tau_reset_ps tau_scan_ps reset_tail_frac
print sigma_n_reset_pulse_ps
if okev > 0
  print sigma_n_eval_h_ps tau_eval_scan_ps
else
  echo balance: h does not decay over the last pulses, or the scan ends within 100 ps of the read time: no sigma_n_eval_h_ps
end
let in_na = inj[1]*1e9
let in_d_na = inj[0]*1e9
* the evaluate part with the joined node's in_na instead, scaled (the shift is linear in the current)
let sigma_n_eval_joined_ps = sigma_n_eval_ps*inj[1]/inj[0]
print in_na in_d_na sigma_n_eval_joined_ps
.endc
.end
