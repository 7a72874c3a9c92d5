Ridge noise: white noise of a latch at its metastable point against kT/C of its differential mode
* Hand-written (no part of this deck is generated); one bench, its rows in signoff/ridge.toml or benches/recorded/.
* One ridge_latch with its real loads (taps, XOR inputs, observe TGs as in latch_m), clock high on
* SN and RN, so both NANDs sit at their switching threshold, the point that the latch leaves at each
* decision. Three copies of that circuit (estimates from .ac and .noise, stated as such: ngspice has
* no periodic noise analysis, devices are silent in transient):
* A. Q tied to QB by a 0 V probe (the joined node), kept for reference (the macro's sources were
*    sized from it before review R11; it shorts the Q-QB coupling):
*  - input-referred current noise Si(f) = A/f + B; B, the white part, from 100 MHz and 1 GHz, where
*    flicker is ~10% and ~1% of Si (its corner is near 10 MHz) and Si has not yet started to rise
*    (above ~5 GHz the gate-induced part lifts it);
*  - R0 = Z at 1 kHz, fp its -3 dB frequency; vn^2 = B * R0^2 * (pi/2) * fp; per latch node (one
*    NAND) gm = 1/(2 R0), vn1 = sqrt(2) * vn, in_na = gm * vn1 (the joined node's per-node current).
* B. Q and QB not tied: a 1 GH inductor from Q to QB holds them together at DC only (so the
*    operating point is the same balanced point), and is open at every frequency used here
*    (2 pi f L >= 6e12 ohm from 1 kHz). A 1 A ac current from QB into Q drives the differential
*    mode, the mode that regenerates: Zd(f) = (v(q) - v(qb)) / 1 A.
*    (Copy C, the same latch in reset, gives the port's white noise there, for transient benches.)
*  - cd_ff, the differential-mode capacitance, from the port's admittance alone:
*    Cd = Im(1/Zd) / (2 pi f) at 100 MHz (printed at 10 MHz and 1 GHz too); gd = -Re(1/Zd) there;
*  - Bd, the port's white input-referred current noise, fitted as B above;
*  - the noise integral: vnd^2 = Bd * integral of |Zd(f)|^2 df, summed numerically over the sweep
*    (trapezoids, 1 kHz-100 GHz). Zd has one real pole, in the right half-plane (the latch
*    regenerates: Re(1/Zd) = -gd), and |Zd|^2 is the same as for the mirrored stable pole, so the
*    sum is the variance of the equivalent initial offset that white noise from the release on
*    leaves on a regenerating node. The sum uses no capacitance: Cd enters it only through the
*    circuit's own response.
*  - in_d_na = sqrt(2) * vnd / |Zd(1 kHz)|: the per-node current the project uses as its noise (the
*    macro's sources and the balance bench's evaluate part): a static current i into Q alone drives
*    the port with i/2 and |Zd| at low frequency is 1/gd, the regenerating mode's gain, so i at Q
*    and at QB, independent, leave an offset of sigma sqrt(2) * i * |Zd(0)| / 2 = vnd.
*  - gamma_d = Bd / (4 kT gd): the node's own noise excess.
* The guard (review F11, R11: the noise the project uses within 1.5x of sqrt(gamma kT/C) of the
* regenerating node, either way):
*  - sigma_model = sqrt(2) * in_d * |Zd(0)| / 2, in_d_na converted back to an equivalent initial
*    Q - QB offset through the differential mode's own response;
*  - vn_over_ktc = sigma_model / sqrt(gamma_d kT / Cd), a ratio of sigmas (vn2_over_ktc its square,
*    variances, on which the same window is 0.444-2.25).
* What it tests. in_d_na is sized here from vnd, so sigma_model is vnd and the ratio is
* sqrt(4 gd Cd * integral |Zd|^2 df), Bd cancelling: whether the capacitance read from the port's
* admittance at 100 MHz (with gd) is the one that sets the bandwidth of the mode's response, the
* band over which the noise is summed (one pole: 1). It fails when kT/C is taken on a capacitance
* that is not the regenerating mode's by more than 2.25x (the window is on sigma): Cd read on the
* joined node, or the project's noise sized on the joined node; vn_joined_over_ktc prints the
* latter (in_na through the same conversion, the sizing used before review R11).
* What it cannot catch: a capacitance or load missing from this circuit itself (extracted wiring,
* the array's neighbours): the response and the admittance move together, and in_d_na with them;
* a wrong noise density (Bd is on both sides; only gamma_d, printed, shows it); a capacitance wrong
* by less than 2.25x; and whether a bench's or the macro's noise sources carry this corner's
* in_d_na: those are numbers written into the benches, not read here (the macro uses tt's value
* at every corner).
* Prints: vq_v, in_na (per-node current, nA), gm_us, c_ff and fp_mhz (joined node, A); cd_ff,
* cd10m_ff, cd1g_ff, gd_us, bd, gamma_d, sn_node (per-node white current density, A^2/Hz, from B:
* 2 Bd) (B); sn_reset (the same in reset, copy C: clock low, Q and QB held by the clock PMOS);
* vnd_uv, ktcd_uv = sqrt(kT/Cd), vref_uv = sqrt(gamma_d kT/Cd), vmodel_uv, in_d_na,
* vn_joined_over_ktc, vn_over_ktc, vn2_over_ktc.
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice

.param visl=0.95
Visl isl 0 {visl}
* --- A: the joined node; clock high (evaluate) on both inputs
Rsn isl sn 1k
Rrn isl rn 1k
xl sn rn q qb isl 0 ridge_latch
Vtie q qb 0
Iin 0 q dc 0 ac 1
* real loads, as in latch_m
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
* --- B: the same latch and loads, Q and QB joined at DC only
Rdsn isl dsn 1k
Rdrn isl drn 1k
xdl dsn drn dq dqb isl 0 ridge_latch
Ldc dq dqb 1e9
Idm dqb dq dc 0 ac 1
xdtq dq dqx dqo isl 0 ridge_tap
xdtb dqb dbx dbo isl 0 ridge_tap
xdtn isl dnx dno isl 0 ridge_tap
xdx1 dqx dnx dy1 isl 0 ridge_xor2
xds1 dbx dnx dys1 isl 0 ridge_xor2
xdx2 dy1 0 dy2 isl 0 ridge_xor2
xds2 dys1 0 dys2 isl 0 ridge_xor2
xdgq dqo dm0 isl 0 isl 0 ridge_tgate
xdgqs dno dm0 0 isl isl 0 ridge_tgate
xdgb dbo dd0 isl 0 isl 0 ridge_tgate
xdgbs dno dd0 0 isl isl 0 ridge_tgate
* --- C: the same latch and loads in reset (clock low on both inputs): Q and QB held at the island
*     by the clock PMOS; a 1 A ac current from QB into Q gives the reset's white noise at the port
Rrsn 0 rsn 1k
Rrrn 0 rrn 1k
xrl rsn rrn rq rqb isl 0 ridge_latch
Irdm rqb rq dc 0 ac 1
xrtq rq rqx rqo isl 0 ridge_tap
xrtb rqb rbx rbo isl 0 ridge_tap
xrtn isl rnx rno isl 0 ridge_tap
xrx1 rqx rnx ry1 isl 0 ridge_xor2
xrs1 rbx rnx rys1 isl 0 ridge_xor2
xrx2 ry1 0 ry2 isl 0 ridge_xor2
xrs2 rys1 0 rys2 isl 0 ridge_xor2
xrgq rqo rm0 isl 0 isl 0 ridge_tgate
xrgqs rno rm0 0 isl isl 0 ridge_tgate
xrgb rbo rd0 isl 0 isl 0 ridge_tgate
xrgbs rno rd0 0 isl isl 0 ridge_tgate

* KLU breaks .noise: the sparse solver here
.options sparse
.control
set num_threads=1
let kt = 1.380649e-23*(273.15+$temp)
op
let vq_v = v(q)
let dvq = v(dq) - v(q)
let dqq = v(dq) - v(dqb)
print vq_v dvq dqq
* both copies must sit at the same balanced point
if abs(dvq) > 1e-4
  echo noise: the untied copy is not at the joined point, no figures
  quit 1
end
if abs(dqq) > 1e-6
  echo noise: the untied copy is not balanced, no figures
  quit 1
end
ac dec 20 1k 100G
* A: joined node
let zm = mag(v(q))
meas ac r0 find zm at=1e3
let zh = r0/sqrt(2)
meas ac fp when zm=zh fall=1
* B: differential port; dec 20 from 1 kHz: index 80 is 10 MHz, 100 is 100 MHz, 120 is 1 GHz
let zd = v(dq) - v(dqb)
let yd = 1/zd
let fr = real(frequency)
let cdv = imag(yd)/(2*pi*fr)
let cd = cdv[100]
let cd10m = cdv[80]
let cd1g = cdv[120]
let gd = -real(yd[100])
let zd0 = mag(zd[0])
let zd2 = mag(zd)*mag(zd)
let np = length(fr)
let zint = 0
let i = 1
while i < np
  let zint = zint + 0.5*(zd2[i] + zd2[i-1])*(fr[i] - fr[i-1])
  let i = i + 1
end
noise v(q) Iin dec 10 1k 100G
noise v(dq,dqb) Idm dec 10 1k 100G
noise v(rq,rqb) Irdm dec 10 1k 100G
* A's white part (noise1): dec 10 from 1 kHz, index 50 is 100 MHz, index 60 is 1 GHz
setplot noise1
let sin2 = inoise_spectrum*inoise_spectrum
let f1 = real(frequency[50])
let f2 = real(frequency[60])
let bw = (f2*sin2[60] - f1*sin2[50])/(f2 - f1)
* B's white part (noise3)
setplot noise3
let sdn2 = inoise_spectrum*inoise_spectrum
let g1 = real(frequency[50])
let g2 = real(frequency[60])
let bdw = (g2*sdn2[60] - g1*sdn2[50])/(g2 - g1)
* C's white part (noise5)
setplot noise5
let srn2 = inoise_spectrum*inoise_spectrum
let h1 = real(frequency[50])
let h2 = real(frequency[60])
let brw = (h2*srn2[60] - h1*srn2[50])/(h2 - h1)
setplot const
let r0 = ac1.r0
let fp = ac1.fp
let bw = noise1.bw
let bd = noise3.bdw
let cd = ac1.cd
let gd = ac1.gd
let zint = ac1.zint
let vq_v = op1.vq_v
* checks: a measure that failed prints nothing
if r0 <= 0
  echo noise: no joined-node impedance, no figures
  quit 1
end
if fp <= 1e3
  echo noise: no joined-node pole, no figures
  quit 1
end
if cd <= 0
  echo noise: no differential capacitance, no figures
  quit 1
end
if gd <= 0
  echo noise: the differential mode does not regenerate, no figures
  quit 1
end
if bd <= 0
  echo noise: no white noise at the port, no figures
  quit 1
end
let vn2 = bw * r0 * r0 * 1.5708 * fp
let gm_us = 1e6/(2*r0)
let c_ff = 1e15/(2*3.14159*fp*r0)/2
let in_na = (1/(2*r0))*sqrt(2*vn2)*1e9
let fp_mhz = fp/1e6
let cd_ff = cd*1e15
let cd10m_ff = ac1.cd10m*1e15
let cd1g_ff = ac1.cd1g*1e15
let gd_us = gd*1e6
let vnd2 = bd*zint
let vnd_uv = sqrt(vnd2)*1e6
let ktcd_uv = sqrt(kt/cd)*1e6
let gamma_d = bd/(4*kt*gd)
let vref2 = gamma_d*kt/cd
let vref_uv = sqrt(vref2)*1e6
let zd0 = ac1.zd0
* the per-node current the project uses: the differential mode's (its offset times sqrt(2) is vnd)
let in_d_na = sqrt(2)*sqrt(vnd2)/zd0*1e9
* the guard: in_d_na back to an equivalent initial Q - QB offset through |Zd(0)|
let vmodel2 = 2*(in_d_na*1e-9*zd0/2)^2
let vmodel_uv = sqrt(vmodel2)*1e6
let vn2_over_ktc = vmodel2/vref2
let vn_over_ktc = sqrt(vn2_over_ktc)
* for reference: the joined node's in_na through the same conversion
let vn_joined_over_ktc = sqrt(2*(in_na*1e-9*zd0/2)^2/vref2)
let sn_node = 2*bd
* per-node white current density in reset (C), for a transient that injects the reset's noise
let sn_reset = 2*noise5.brw
echo temp is $temp
print vq_v in_na gm_us c_ff fp_mhz
print cd_ff cd10m_ff cd1g_ff gd_us bd gamma_d sn_node sn_reset
print vnd_uv ktcd_uv vref_uv vmodel_uv in_d_na vn_joined_over_ktc
* F11's guard: the project's noise over sqrt(gamma kT/C) of the regenerating node
print vn_over_ktc vn2_over_ktc
.endc
.end
