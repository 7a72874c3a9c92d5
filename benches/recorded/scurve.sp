Ridge S-curve: one latch's decisions against skew under seeded white noise (probit check of sigma_n)
* Hand-written (no part of this deck is generated); one bench, its rows in signoff/ridge.toml or benches/recorded/.
* One ridge_latch with its real loads (taps, XOR inputs, observe TGs, as in the noise bench), island
* held at 0.95 V (code 0), schematic. One decision a transient, each from the DC point in reset
* (clock low): SN rises at t0, RN 'skew' later (80 ps edges through 1 kohm, as in latch_m); the
* latch evaluates for tev. The DC point is the state a long reset leaves (the macro resets for
* 200 ns): nothing of one decision carries into the next. (A first version ran the decisions back
* to back with a 2.2 ns reset, and 81% of decisions alternated: at ss, noise off, mx = 4, that
* reset left Q - QB at 0.58 mV against the decision just made, and the clock NMOS's drain nodes
* 0.28-0.29 V under their DC point and 7.5 mV apart.)
* Noise (review R11: seeded trrandom sized from .noise): one gaussian current into Q and one into QB,
* independent, a new value every ts. Its per-node white density comes from the noise bench at the
* same corner: sn_node (the latch at its metastable point, copy B) while SN is high, sn_reset (the
* latch in reset, copy C) while it is low, times rnz (1: the reset's noise on, so that the reset
* leaves its own sampled noise at the release; 0: off, the evaluate part alone). A held sample of
* sigma i for ts has a one-sided density 2 i^2 ts at low frequency: i = sqrt(S / (2 ts));
* ts = 20 ps puts the first null at 50 GHz, far above the latch's bandwidth (its regenerating pole
* gd/(2 pi Cd) is ~1.1 GHz at ss: the held samples' sinc^2 is 0.998 there); the density is the
* .noise fit's white level, held flat above ~5 GHz (an estimate). t0 = 1 ns of reset with the
* noise on before the edge: 4.2 time constants of the Q - QB port in reset (at ss, mx = 8, 9.74 fF
* over 41.1 uS, 237 ps: 2b's tau_reset_ps), and the variance settles as exp(-2 t / tau): within
* 2.2e-4 of stationary at the release.
* Each transient draws new noise: the noise sources are re-seeded (from signoff's run seed) only
* when the circuit is reloaded ('reset'), and the S-curve's transients run without one, the skew
* changed by 'alter' on RN's source.
* Reading:
*  1. s0_ps, the balance skew with the noise off (bisection over +-2 ps, 16 halvings).
*  2. sig_static_ps, the balance bench's evaluate method on this latch: a step of in_d (ind, the
*     noise bench's in_d_na) into Q at the SN edge, the balance skew's shift times sqrt(2).
*  2b. sig_reset_ps, the balance bench's reset method on this latch, for the density the S-curve
*     injects: sig_reset^2 = (Br/2) * integral of h(t)^2 dt up to tsw = t0 + tedge/2 (where the
*     noise switches to the evaluate density), Br = snr/2 the Q-QB port's one-sided density
*     (a current snr into each node, independent), h(t) the decision's skew per unit of
*     differential charge from QB into Q at t (a 2 ps pulse, 4 uA, 12 uA at 100 ps and more
*     before the edge, centred on t0 + tp, each run at s0; its response in Q - QB at the time tm
*     when a run 'dsk' = 0.2 ps below s0 last rises through 50 mV, over that of the +-dsk runs),
*     trapezoids over the pulse centres and before the first h(first)^2 tau/2, tau = Cd/gr of the
*     port in reset (.ac of a 1 A ac current from QB into Q at the DC point, 100 MHz; tau_scan_ps,
*     the decay of h over the pulses 300 to 100 ps before the edge, is printed beside it).
*     sig_method_ps = sqrt(sig_static^2 + rnz sig_reset^2), the balance bench's sigma_n for this
*     latch and this run's noise as it was with the static evaluate part (the bench now takes both
*     parts by the integral: sig_h_ps below); sig_reset_pulse_ps is the reset weight used before (largest h
*     times sqrt(kT Cd)). The scan is echoed (hscan <tp, ps> <ps per mV>). sig_eval_h_ps, the
*     evaluate part by the same integral: (sne/4) * integral of h^2 from tsw on (pulses out to
*     350 ps, 12 and 24 uA from 170 ps on; after the last h(last)^2 tau_e/2, tau_e the decay of h
*     over the last four pulses, tau_eval_scan_ps); sig_h_ps = sqrt(sig_eval_h^2 + rnz sig_reset^2),
*     the balance bench's sigma_n now.
*  3. The S-curve, noise on: nper decisions at each of five skews s0 + m g, m = -1.6, -0.8, 0, 0.8,
*     1.6, g = 1.2 sig_static (the scale it is expected on), the skews in blocks. Q - QB
*     is read 0.2 ns before the clock falls (tev = 3 ns, ~19 tau at ss, -20 C): Q high, Q low or
*     undecided (|Q - QB| under VISL/2). Undecided cycles are counted apart (und) and left out of
*     the counts; more than maxund of them voids the run (an estimate: with ~1 mV of noise and 19 tau,
*     the expected count in 1000 is under 0.01). Each skew is echoed as "scurve <skew - s0, ps> <ones>
*     <decided>" for ridge.probit (post), which fits P(Q high) = Phi((mu - s) / sigma) by maximum
*     likelihood and judges it on the five skews (Pearson residuals, chi2 on 3 dof).
*  4. The forgetting check, at the balance skew (m = 0): repeat_frac, the fraction of decisions
*     that repeat the previous one, against repeat_exp = p^2 + (1 - p)^2, p that block's fraction
*     of ones (0.5 at balance); a difference over 3 binomial sigmas (repeat_z) voids the run: a
*     decision carried over, or noise that repeats from one transient to the next, would show here.
* An unset density, a transient that stops early, a failed measure, a bracket that does not resolve
* both ways, too many undecided cycles or a failed forgetting check prints no figure.
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice

.param visl=0.95 skew=0 t0=1n tedge=80p tev=3n ts=20p
.param sne=0 snr=0 ind=0 iinj=0 gn=0 gr=0 rnz=1 nper=200 maxund=3 ipul=0 tp=0
.csparam tsw_c={t0+tedge/2}
.csparam sne_c={sne}
.csparam snr_c={snr}
.csparam ind_c={ind}
.csparam rnz_c={rnz}
.csparam nper_c={nper}
.csparam maxund_c={maxund}
.csparam t0_c={t0}
.csparam tev_c={tev}
.csparam tedge_c={tedge}
.csparam ts_c={ts}
.csparam visl_c={visl}
Visl isl 0 {visl}
* clocks: reset (low) to t0, then evaluate (high) for tev; one decision a transient
Vsn sn_s 0 pulse(0 {visl} {t0} {tedge} {tedge} {tev} 1u)
Vrn rn_s 0 pulse(0 {visl} {t0+skew} {tedge} {tedge} {tev} 1u)
Rsn sn_s sn 1k
Rrn rn_s rn 1k
xl sn rn q qb isl 0 ridge_latch
xtq q qx qo isl 0 ridge_tap
xtb qb bx bo isl 0 ridge_tap
xtn isl nx no isl 0 ridge_tap
xx1 qx nx y1 isl 0 ridge_xor2
xs1 bx nx ys1 isl 0 ridge_xor2
xx2 y1 0 y2 isl 0 ridge_xor2
xs2 ys1 0 ys2 isl 0 ridge_xor2
xgq qo m0 isl 0 isl 0 ridge_tgate
xgqs no m0 0 isl isl 0 ridge_tgate
xgb bo d0 isl 0 isl 0 ridge_tgate
xgbs no d0 0 isl isl 0 ridge_tgate
* white noise currents into Q and QB (A per unit of the gaussian source): gn while SN's source is
* high (evaluate), gr while it is low (reset)
* (their sample times are offset by 3 ps from the clock edges, which fall on multiples of ts: a
* breakpoint on an edge stopped the transient at the first edge)
Vnzq nzq 0 dc 0 trrandom(2 {ts} 3p 1 0)
Vnzb nzb 0 dc 0 trrandom(2 {ts} 3p 1 0)
Bnq 0 q i = v(nzq) * (v(sn_s) > {0.5*visl} ? {gn} : {gr})
Bnb 0 qb i = v(nzb) * (v(sn_s) > {0.5*visl} ? {gn} : {gr})
* the balance bench's static evaluate current (step at the SN edge)
Iinj 0 q pwl(0 0 {t0} 0 {t0+1p} {iinj})
* the reset method's differential charge pulse (2 ps at ipul, centred on t0+tp) and the Q-QB port
* for its capacitance and conductance in reset (ac only)
Ipul qb q pwl(0 0 {t0+tp-1p} 0 {t0+tp-0.5p} {ipul} {t0+tp+0.5p} {ipul} {t0+tp+1p} 0)
Idm qb q dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
let bad = 0
* densities from the noise bench (--at sne=..., snr=..., ind=...): none, no figures
if sne_c <= 0
  echo scurve: no evaluate noise density (sne), no figures
  quit 1
end
if snr_c <= 0
  echo scurve: no reset noise density (snr), no figures
  quit 1
end
if ind_c <= 0
  echo scurve: no static current (ind), no figures
  quit 1
end
* read 0.2 ns before the clock falls, the transient stops 0.1 ns later
let tone = t0_c + tev_c - 0.2e-9
let tend = tone + 0.1e-9
* --- 1, 2: balance skew, noise off, then with the static current
let st = vector(2)
let cur = vector(2)
let cur[0] = 0
let cur[1] = ind_c*1e-9
let b = 0
while b < 2
  let ij = cur[b]
  alterparam iinj = $&ij
  let lo = -2e-12
  let hi = 2e-12
  if b = 1
    let lo = st[0] - 5e-12
    let hi = st[0] + 5e-12
  end
  let e = 0
  while e < 2
    let sx = lo
    if e = 1
      let sx = hi
    end
    alterparam skew = $&sx
    reset
    tran 10p $&tend 0 20p
    if time[length(time)-1] < tend*0.9999
      let bad = 1
    end
    let vdw = v(q) - v(qb)
    meas tran vend find vdw at=$&tone
    if e = 0
      if vend < 0.475
        let bad = 1
      end
    else
      if vend > -0.475
        let bad = 1
      end
    end
    destroy all
    let e = e + 1
  end
  let it = 0
  while it < 16
    let mid = (lo + hi)/2
    alterparam skew = $&mid
    reset
    tran 10p $&tend 0 20p
    if time[length(time)-1] < tend*0.9999
      let bad = 1
    end
    let vdw = v(q) - v(qb)
    meas tran vend find vdw at=$&tone
    if vend > 0
      let lo = mid
    else
      let hi = mid
    end
    destroy all
    let it = it + 1
  end
  let st[b] = (lo + hi)/2
  let b = b + 1
end
alterparam iinj = 0
if bad > 0
  echo scurve: a bracket does not resolve both ways or a transient stopped, no figures
  quit 1
end
let s0_ps = st[0]*1e12
let sig_static_ps = sqrt(2)*abs(st[1] - st[0])*1e12
print s0_ps sig_static_ps
* --- 2b: the balance bench's reset method on this latch
let kt = 1.380649e-23*(273.15+$temp)
ac dec 20 1k 100G
let yd = 1/(v(q) - v(qb))
let cdr = imag(yd[100])/(2*pi*real(frequency[100]))
let grr = real(yd[100])
setplot const
let cdm = ac1.cdr
let grm = ac1.grr
destroy all
if cdm <= 0
  echo scurve: no differential capacitance in reset, no figures
  quit 1
end
if grm <= 0
  echo scurve: no conductance at the Q-QB port in reset, no figures
  quit 1
end
let dsk = 0.2e-12
let lin = vector(3)
let sk3 = vector(3)
let sk3[0] = st[0] - dsk
let sk3[1] = st[0] + dsk
let sk3[2] = st[0]
let tmv = 0
let b = 0
while b < 3
  let sx = sk3[b]
  alterparam skew = $&sx
  reset
  tran 10p $&tend 0 20p
  let vdw = v(q) - v(qb)
  if b = 0
    meas tran tm when vdw=0.05 rise=last
    let tmv = tm
  end
  meas tran vm find vdw at=$&tmv
  let lin[b] = vm
  destroy all
  let b = b + 1
end
let gsk = (lin[0] - lin[1])/(2*dsk)
let lin_even = abs(lin[0] + lin[1] - 2*lin[2])/abs(lin[0] - lin[1])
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
let ntl = 5
let wq = vector(20)
let j = 0
while j < nsc
  let tpj = tps[j]
  let ip = amp[j]
  alterparam tp = $&tpj
  alterparam ipul = $&ip
  reset
  tran 10p $&tend 0 20p
  let vdw = v(q) - v(qb)
  meas tran vpm find vdw at=$&tmv
  let dvp = vpm - lin[2]
  if abs(dvp) > 3*abs(lin[0] - lin[2])
    let bad = 1
  end
  let wq[j] = dvp/gsk/(ip*1.5e-12)
  destroy all
  let j = j + 1
end
alterparam ipul = 0
alterparam tp = 0
alterparam skew = 0
let j = 0
while j < nsc
  let tpp = tps[j]*1e12
  let wmv = wq[j]*cdm*1e-3*1e12
  echo hscan $&tpp $&wmv
  let j = j + 1
end
if lin_even > 0.1
  let bad = 1
end
let jm = 0
let j = 0
while j < nsc
  if wq[j] > wq[jm]
    let jm = j
  end
  if j < ntl
    if wq[j] <= 0
      let bad = 1
    end
  end
  let j = j + 1
end
if bad > 0
  echo scurve: the reset method's response is not linear or not positive, no figures
  quit 1
end
let taur = cdm/grm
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
let tau_scan_ps = 0
if sxy > 0
  let tau_scan_ps = sxx/sxy*1e12
end
let tsw = tsw_c - t0_c
let htail = wq[0]^2*taur/2
let hint = htail
let j = 1
while j < nsc
  if tps[j] <= tsw + 0.1e-12
    let hint = hint + 0.5*(wq[j]^2 + wq[j-1]^2)*(tps[j] - tps[j-1])
  end
  let j = j + 1
end
let sig_reset_ps = sqrt(snr_c/4*hint)*1e12
let sig_method_ps = sqrt(sig_static_ps^2 + rnz_c*sig_reset_ps^2)
let sig_reset_pulse_ps = wq[jm]*sqrt(kt*cdm)*1e12
let tau_reset_ps = taur*1e12
let reset_tail_frac = htail/hint
let cd_reset_ff = cdm*1e15
let gr_reset_us = grm*1e6
let t_rel_ps = tps[jm]*1e12
* the evaluate part by the same integral, for the S-curve's evaluate density (sne per node)
let ax = 0
let ay = 0
let j = nsc - 4
while j < nsc
  if wq[j] <= 0
    echo scurve: h is not positive over the last pulses, no figures
    quit 1
  end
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
  echo scurve: h does not decay over the last pulses, no figures
  quit 1
end
let taue = -sxx/sxy
let hev = wq[nsc-1]^2*taue/2
let j = 1
while j < nsc
  if tps[j-1] >= tsw - 0.1e-12
    let hev = hev + 0.5*(wq[j]^2 + wq[j-1]^2)*(tps[j] - tps[j-1])
  end
  let j = j + 1
end
let sig_eval_h_ps = sqrt(sne_c/4*hev)*1e12
let sig_h_ps = sqrt(sig_eval_h_ps^2 + rnz_c*sig_reset_ps^2)
let tau_eval_scan_ps = taue*1e12
print sig_reset_ps sig_method_ps sig_reset_pulse_ps lin_even
print sig_eval_h_ps sig_h_ps tau_eval_scan_ps
print cd_reset_ff gr_reset_us tau_reset_ps tau_scan_ps reset_tail_frac t_rel_ps
* --- 3: the S-curve; the noise's gains set and the circuit reloaded once (this seeds the noise),
*     then one transient a decision, no reset between them, RN's edge moved by alter
let gnv = sqrt(sne_c/(2*ts_c))
let grv = rnz_c*sqrt(snr_c/(2*ts_c))
alterparam gn = $&gnv
alterparam gr = $&grv
alterparam skew = 0
reset
let grid = 1.2*sig_static_ps*1e-12
let mul = vector(5)
let mul[0] = -1.6
let mul[1] = -0.8
let mul[2] = 0
let mul[3] = 0.8
let mul[4] = 1.6
let und = 0
let ndec = 0
let rep = 0
let npair = 0
let pmid = 0
let j = 0
while j < 5
  let sk = st[0] + mul[j]*grid
  let trn = t0_c + sk
  alter @vrn[pulse] = [ 0 $&visl_c $&trn $&tedge_c $&tedge_c $&tev_c 1e-6 ]
  let ones = 0
  let nd = 0
  let prev = -1
  let c = 0
  while c < nper_c
    tran 10p $&tend 0 20p
    if time[length(time)-1] < tend*0.9999
      echo scurve: a transient stopped early, no figures
      quit 1
    end
    let vdw = v(q) - v(qb)
    meas tran vc find vdw at=$&tone
    if abs(vc) < 0.5*visl_c
      let und = und + 1
      let prev = -1
    else
      let dec = 0
      if vc > 0
        let dec = 1
        let ones = ones + 1
      end
      let nd = nd + 1
      if j = 2
        if prev >= 0
          if dec = prev
            let rep = rep + 1
          end
          let npair = npair + 1
        end
      end
      let prev = dec
    end
    destroy all
    let c = c + 1
  end
  let skr = mul[j]*grid*1e12
  echo scurve $&skr $&ones $&nd
  if j = 2
    let pmid = ones/nd
  end
  let ndec = ndec + nd
  let j = j + 1
end
let undecided = und
print undecided ndec
if und > maxund_c
  echo scurve: $&und undecided cycles (more than $&maxund_c), no figures
  quit 1
end
if npair < 2
  echo scurve: no pairs at the balance skew, no figures
  quit 1
end
if pmid*(1 - pmid) <= 0
  echo scurve: every decision at the balance skew the same, no figures
  quit 1
end
let repeat_frac = rep/npair
let repeat_exp = pmid^2 + (1 - pmid)^2
let repeat_z = (repeat_frac - repeat_exp)/sqrt(repeat_exp*(1 - repeat_exp)/npair)
print repeat_frac repeat_exp repeat_z
if abs(repeat_z) > 3
  echo scurve: decisions at the balance skew are not independent, no figures
  quit 1
end
let in_noise_na = gnv*1e9
let in_reset_na = grv*1e9
let grid_ps = grid*1e12
print in_noise_na in_reset_na grid_ps
.endc
.end
