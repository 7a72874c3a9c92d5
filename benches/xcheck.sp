* Ridge xcheck: transient cross-checks of the island regulator's .ac figures (review F3, F5)
* Hand-written (no part of this deck is generated); one bench, regulator only (no latch core).
*
* What it measures, at codes 0 and 7 (suffix _0, _7), and how:
* (a) Clock-start step (F3). The regulator starts settled (the DC operating point with the clock
*     stopped: only the divider loads the island; the reference low-pass is at rest, as all sources
*     are constant); the first rising edge comes at tclk + 10 ns = 4.01 us. VISL is sampled 10 ns
*     before each rising edge (as benches/startup.sp does), every 400 ns, 165 samples:
*       v0 = VISL at rest (the sample at tclk), vmin = lowest sample, vf = final value (mean of the
*       last 10 samples; their spread, step_spread_mv_*, is the samples' resolution)
*       sag_mv_*      v0 - vmin, the initial sag
*       shift_mv_*    v0 - vf, what the loop's finite gain leaves (load regulation)
*       under_mv_*, over_mv_*   vf - vmin, and the highest sample after vmin less vf
*       os_pct_*      over_mv_* in % of the sag
*       settle_us_*   time from the first rising edge until the samples stay within 5% of the sag
*                     around vf (the band no narrower than the spread)
*       zeta_*, pm_step_deg_*   damping and phase margin of a two-pole loop from the decrement
*     Two-pole loop: consecutive extrema of the step response, taken from the final value, shrink by
*     D = over / under = exp(-pi zeta / sqrt(1 - zeta^2)) (with or without a zero in the response), so
*     zeta = -ln(D) / sqrt(pi^2 + ln(D)^2), and PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
*     Where under or over does not stand above the spread, no ringing is resolved: zeta >= 1, and the
*     margin printed is the bound of critical damping, 76.3 deg. The 400 ns sampling cannot resolve
*     ringing at the loop's own frequency (UGB 1.6-1.9 MHz at tt), so (a') checks it finely:
* (a') Small load step at the operating point of the .ac runs (clock stopped, rav on): 10% of the
*     average current added at 1 us in 2 ns, VISL on a 1 ns grid for 3 us; the same decrement
*     formula on the continuous response gives lstep_zeta_* and pm_lstep_deg_* (bound 76.3 deg if no
*     overshoot past the final value, the mean of the last 200 ns, stands above that 200 ns's spread).
*       pm_ac_deg_*, ugb_mhz_*  the .ac phase margin and unity-gain frequency of the same loop at the
*                     same operating point (Tian probe, the clocked load stood in for by rav below)
* (b) Rejection of VDDA at 100 kHz while clocked (F3). Three transients with the clock running:
*     without a sine, and with a 100 kHz sine of 100 mV and of 50 mV (linearity) on VDDA; all else is
*     equal, no randomness. The difference of a sine run and the run without it is the sine's own
*     response; its 100 kHz Fourier component over five whole periods (20-70 us, after the step has
*     settled) is taken by the integral below on a 10 ns grid, over the same component of VDDA:
*       psrr_tran_db_*    rejection while clocked, 100 mV sine
*       psrr_tran50_db_*  the same with 50 mV (linearity: lin_db_* = psrr_tran50_db_* - psrr_tran_db_*)
*       psrr_ac_db_*      .ac rejection at 100 kHz of the same circuit, the clocked load stood in for by
*                         the resistor rav drawing the same average current
*       psrr_diff_db_*    psrr_tran_db_* - psrr_ac_db_*
* (c) The divider tap (F5). .ac with a 1 A test current into the island (loop closed): the transfer
*     VISL -> fb (the OTA's (-) input inside ridge_regulator), normalised to its 1 kHz value, with the
*     feed-forward cap_cmim xcff of ridge_divider and without it (its capacitor altered to 1e-21 F):
*       tap_lag_deg_*, tap_lag_nocff_deg_*   phase lag (a lead negative) at ugb_mhz_* (this deck's own
*                                            Tian .ac at the average load, as in (a))
*       tap_pole_mhz_nocff_*                 its -3 dB frequency without xcff (the tap pole)
*       tap_f11_mhz_nocff_*                  where its lag without xcff reaches 11.3 deg
* Worst over both codes, the figures to judge:
*   pm_step_deg      lowest phase margin implied by the clock-start step (limit proposal: >= 45 deg)
*   pm_lstep_deg     lowest phase margin implied by the small load step (limit proposal: >= 45 deg)
*   psrr_xdiff_db    largest |psrr_diff_db_*| (limit proposal: <= 3 dB)
*   psrr_tran_db     lowest rejection while clocked (the locked psrr limit: >= 26 dB)
*   tap_phase_deg    largest |phase| of the tap transfer at the UGB, as built (with xcff)
*   tap_lag_nocff_deg  largest lag of the tap pole alone (without xcff) at the UGB
*                    (F5: every non-dominant pole >= 5x UGB, i.e. <= atan(1/5) = 11.3 deg at UGB)
* Also: replica_dv_mv, the island voltages' gap between ridge_regulator and its Tian copy reg_tian;
*   island_err_clk_mv (_0, _7 per code), |VISL - (0.95 V + k x 35.7 mV)| at the clocked core's
*   average current (the rav operating point; up to 53 uA at ff, code 7, past the 0-40 uA of the
*   island bench), worst of both codes.
*
* Island load (estimates, stated): cload 109 pF, the banks' MOS decoupling (8 x 13.6 pF in ridge_bank);
* the regulator's own cap_cmim is inside ridge_regulator. The clocked core draws the charge per
* cycle that the whole-macro runs measured (the .ci/run of d6c8ea9): 12.1 / 13.2 / 16.5 pC at
* ss / tt / ff, code 0 (island about 0.96 V), 15.5 / 16.8 / 21.1 pC at code 7 (about 1.22 V); the corner is read from its analog
* rail (vdda 3.0 / 3.3 / 3.6 V). The charge is split 56% on the rising edge and 44% on the falling
* one, the split of the plan's first estimate (not measured), each edge a 2 ns conductance pulse
* scaled with VISL as in benches/startup.sp. For the .ac runs the clock is stopped and the resistor
* rav = Vnom / (Q x 2.5 MHz) draws the same average current.
* Rails, reference and bias as in benches/psrr.sp: VDDA, VDD, VREF each through a source resistance,
* 2 uA drawn out of IBIAS; the trim bits all at VDD (code 7) or all at VSS (code 0).

.include circuit/ridge_hvshift.spice
.include circuit/ridge_divider.spice
.include circuit/ridge_ota.spice
.include circuit/ridge_regulator.spice

* --- ridge_regulator with a Tian probe between the OTA output (gmga) and the Gm gate (gmg): the
* copy in benches/loop.sp, checked against ridge_regulator at each operating point (replica_dv_mv)
.subckt reg_tian VDDA VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 VISL
xrf  VREF vrf  VSS rhigh w=0.5u l=617.5u m=1
xcf  vrf  VSS  cap_cmim w=65.8u l=65.8u m=1
xota vrf fb gmga IBIAS VDDA VSS ridge_ota
xdiv VISL fb t0 t0b t1 t1b t2 t2b VSS ridge_divider
xs0  TRIM0 t0 t0b VDD VDDA VSS ridge_hvshift
xs1  TRIM1 t1 t1b VDD VDDA VSS ridge_hvshift
xs2  TRIM2 t2 t2b VDD VDDA VSS ridge_hvshift
vi   gmg  gmga dc 0 ac 0
ii   VSS  gmg  dc 0 ac 0
xgm  pg   gmg  gs   VSS  sg13_hv_nmos w=2u l=0.5u ng=1 m=1
xrs  gs   VSS  VSS rhigh w=0.5u l=10u m=1
xpdi pg   pg   VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xpas VISL pg   VDDA VDDA sg13_hv_pmos w=80u l=0.5u ng=40 m=1
xcl  VISL VSS  cap_cmim w=100u l=100u m=14
.ends reg_tian

* --- case parameters: code (0 or 7), clock on (1) or off, sine amplitude on VDDA (V) ---
.param code=0 clk=0 vsa=0 lstp=0
.param tclk=4u
* charge per cycle by corner (read from vdda: 3.0 ss, 3.3 tt, 3.6 ff) and code
.param qc0 = {vdda < 3.15 ? 12.1p : (vdda < 3.45 ? 13.2p : 16.5p)}
.param qc7 = {vdda < 3.15 ? 15.5p : (vdda < 3.45 ? 16.8p : 21.1p)}
.param qc = {code > 3.5 ? qc7 : qc0}
.param vnom = {code > 3.5 ? 1.2 : 0.95}
* edge conductance (S) for 56% / 44% of qc at vnom in a 2 ns pulse; average-load resistor
.param gr = {clk * 0.56 * qc / (vnom * 2n)}
.param gf = {clk * 0.44 * qc / (vnom * 2n)}
.param rav = {clk > 0.5 ? 1e12 : vnom / (qc * 2.5meg)}
.param cload=109p

* --- rails, reference and bias, each through a source resistance (as benches/psrr.sp) ---
vdda vdda_s 0 dc {vdda} ac 0 sin({vdda} {vsa} 100k 0 0 0)
rdda vdda_s vdda 1
vdd  vdd_s 0 {vdd}
rdd  vdd_s vdd 1
vrf  vref_s 0 0.6
rrf  vref_s vref 1k
ib1  ib1 0 2u
ib2  ib2 0 2u
* trim bits: all at VDD (code 7) or all at VSS (code 0), through 1 kOhm
vtr  tr_s 0 {code > 3.5 ? vdd : 0}
rtr  tr_s tr 1k

xreg vdda vdd 0 vref ib1 tr tr tr visl ridge_regulator
* Tian copy on its own island with the same bench load (no clock: .ac only)
xr   vdda vdd 0 vref ib2 tr tr tr visl2 reg_tian

* --- island load: core decoupling, the clock's charge per edge, the average-load resistor ---
ccore visl 0 {cload}
* conductance pulses (S): rising edges at tclk + 10 ns + k x 400 ns, falling edges 200 ns later
vgr gclkr 0 pulse(0 {gr} {tclk+10n} 0.5n 0.5n 1.5n 400n)
vgf gclkf 0 pulse(0 {gf} {tclk+210n} 0.5n 0.5n 1.5n 400n)
bclk visl 0 i = v(visl) * (v(gclkr) + v(gclkf))
rav  visl 0 {rav}
* .ac test current into the island (tap transfer); zero otherwise
iac  0 visl dc 0 ac 0
* small load step at 1 us: 10% of the average current, 2 ns edge (lstp = 1)
istp visl 0 pwl(0 0 1u 0 1.002u {lstp * 0.1 * qc * 2.5meg})
ccore2 visl2 0 {cload}
rav2 visl2 0 {rav}

* reltol 1e-5, tighter than the project's 1e-4: at 1e-4 the samples before the rising edges
* scattered by 0.45 mV from edge to edge in steady state (the edge charge's integration), at 1e-5 by
* 0.07 mV (tt, code 7, tmax 10 ns), so the step's samples and the sine's difference stand above it
.option reltol=1e-5

.control
set num_threads=1
let pmw = 1000
let plw = 1000
let dfw = 0
let psw = 1000
let lgw = 0
let lcw = 0
let rdw = 0
let iew = 0
let psacv = 0
let lagv = 0
foreach c 0 7
  * ================= .ac at the average load: clock stopped, rav on =================
  alterparam code=$c
  alterparam clk=0
  alterparam vsa=0
  alterparam lstp=0
  reset
  op
  let vop = v(visl)
  let iav = 1e6 * v(visl) / @rav[resistance]
  let rdv = 1000 * abs(v(visl) - v(visl2))
  echo visl_$c = $&vop
  let ier = 1000 * abs(v(visl) - (0.95 + $c * 0.0357))
  echo island_err_clk_mv_$c = $&ier
  let const.iew = (const.iew + ier + abs(const.iew - ier)) / 2
  echo iavg_ua_$c = $&iav
  echo replica_dv_mv_$c = $&rdv
  let const.rdw = (const.rdw + rdv + abs(const.rdw - rdv)) / 2
  * (b) .ac rejection: 1 V on VDDA
  alter @vdda[acmag] = 1
  ac dec 20 1k 100meg
  let rej = -db(v(visl))
  meas ac psac find rej at=100k
  echo psrr_ac_db_$c = $&psac
  let const.psacv = psac
  alter @vdda[acmag] = 0
  * (c) tap transfer VISL -> fb with xcff: 1 A into the island
  alter @iac[acmag] = 1
  ac dec 20 1k 100meg
  let h = v(xreg.fb) / v(visl)
  let hn = h / h[0]
  let hph = -180 / pi * cph(hn)
  set ptap = $curplot
  * the same without xcff (its capacitor set to 1e-21 F, then restored)
  let cff = @c.xreg.xdiv.xcff.c1[capacitance]
  set cffv = "$&cff"
  alter @c.xreg.xdiv.xcff.c1[capacitance] = 1e-21
  ac dec 20 1k 100meg
  let hc = v(xreg.fb) / v(visl)
  let hnc = hc / hc[0]
  let hphc = -180 / pi * cph(hnc)
  let hdbc = db(hnc)
  meas ac fpc when hdbc=-3 fall=1
  meas ac f11 when hphc=11.31 rise=1
  let fpcm = fpc / 1e6
  let f11m = f11 / 1e6
  set ptapc = $curplot
  alter @c.xreg.xdiv.xcff.c1[capacitance] = $cffv
  alter @iac[acmag] = 0
  * (a) loop gain of the Tian copy: voltage, then current injection
  alter @v.xr.vi[acmag] = 1
  ac dec 20 10k 50meg
  let g1 = v(xr.gmg)
  let i1 = v.xr.vi#branch
  set pv = $curplot
  alter @v.xr.vi[acmag] = 0
  alter @i.xr.ii[acmag] = 1
  ac dec 20 10k 50meg
  let g2 = v(xr.gmg)
  let i2 = v.xr.vi#branch
  let t = -1 / (1 - 1 / (2 * ({$pv}.i1 * g2 - {$pv}.g1 * i2) + {$pv}.g1 + i2))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac ugb when tdb=0 fall=1
  meas ac phu find tph at=$&ugb
  set fu = "$&ugb"
  alter @i.xr.ii[acmag] = 0
  let pmac = 180 + phu
  let ugbm = ugb / 1e6
  echo ugb_mhz_$c = $&ugbm
  echo pm_ac_deg_$c = $&pmac
  * (c) tap lag at this UGB, with and without xcff
  setplot $ptap
  meas ac lag find hph at=$fu
  let const.lagv = lag
  setplot $ptapc
  meas ac lagc find hphc at=$fu
  let lag = const.lagv
  echo tap_lag_deg_$c = $&lag
  echo tap_lag_nocff_deg_$c = $&lagc
  echo tap_pole_mhz_nocff_$c = $&fpcm
  echo tap_f11_mhz_nocff_$c = $&f11m
  let alag = abs(lag)
  let const.lgw = (const.lgw + alag + abs(const.lgw - alag)) / 2
  let const.lcw = (const.lcw + lagc + abs(const.lcw - lagc)) / 2
  * ================= (a') small load step at the same operating point, clock stopped =================
  alterparam lstp=1
  reset
  tran 1n 4u 0 1n
  linearize v(visl)
  let vl = v(visl)
  let n = length(vl)
  let idl = vector(n)
  let l0 = mean(vl[900,999])
  let ltl = vl[n-200,n-1]
  let lf = mean(ltl)
  let lnz = vecmax(ltl) - vecmin(ltl)
  let lmin = vecmin(vl[1000,n-1])
  let kmn = vecmax((vl eq lmin) * idl)
  let lmax = vecmax(vl[kmn,n-1])
  let ldip = 1000 * (l0 - lmin)
  let los = 0
  if lmax - lf > lnz
    let los = (lmax - lf) / (lf - lmin)
  end
  let lospct = 100 * los
  let lsh = 1000 * (l0 - lf)
  echo lstep_dip_mv_$c = $&ldip
  echo lstep_shift_mv_$c = $&lsh
  echo lstep_os_pct_$c = $&lospct
  if los > 0
    let lno = ln(los)
    let zl = -lno / sqrt(pi^2 + lno^2)
    let pml = 180 / pi * atan(2 * zl / sqrt(sqrt(1 + 4 * zl^4) - 2 * zl^2))
    echo lstep_zeta_$c = $&zl
  else
    echo load step at code $c: no ringing resolved, zeta at least 1, the phase margin a bound, at least 76.3 deg
    let pml = 76.3
  end
  echo pm_lstep_deg_$c = $&pml
  let const.plw = (const.plw + pml - abs(const.plw - pml)) / 2
  alterparam lstp=0
  * ================= clocked transients: no sine, 100 mV, 50 mV at 100 kHz on VDDA =================
  alterparam clk=1
  foreach j 1 2 3
    if $j = 1
      alterparam vsa=0
    end
    if $j = 2
      alterparam vsa=0.1
    end
    if $j = 3
      alterparam vsa=0.05
    end
    reset
    tran 10n 70u 0 10n
    linearize v(visl) v(vdda)
    set pl$j = $curplot
  end
  * (a) the clock-start step, from the run without the sine: VISL 10 ns before each rising edge
  * (10 ns grid: index 400 + 40 k is tclk + k x 400 ns, 10 ns before rising edge k)
  setplot $pl1
  let vv = v(visl)
  let ns = 165
  let sp = vector(ns)
  let idx = vector(ns)
  let k = 0
  while k < ns
    let sp[k] = vv[400 + 40 * k]
    let k = k + 1
  end
  let v0 = sp[0]
  let tl = sp[ns-10,ns-1]
  let vf = mean(tl)
  let nz = vecmax(tl) - vecmin(tl)
  let vmin = vecmin(sp)
  let kmin = vecmax((sp eq vmin) * idx)
  let vmax = vecmax(sp[kmin,ns-1])
  let sag = 1000 * (v0 - vmin)
  let shift = 1000 * (v0 - vf)
  let und = 1000 * (vf - vmin)
  let ovs = 1000 * (vmax - vf)
  let nzm = 1000 * nz
  let ospct = 100 * ovs / sag
  let ospct = (ospct + abs(ospct)) / 2
  * settling: the last sample outside 5% of the sag around vf (the band at least the end spread)
  let band = 0.05 * (v0 - vmin)
  let band = (band + nz + abs(band - nz)) / 2
  let bad = abs(sp - vf) gt band
  let klast = vecmax(bad * idx)
  let st = 0.4 * (klast + 1) - 0.01
  echo sag_mv_$c = $&sag
  echo shift_mv_$c = $&shift
  echo under_mv_$c = $&und
  echo over_mv_$c = $&ovs
  echo step_spread_mv_$c = $&nzm
  echo os_pct_$c = $&ospct
  echo settle_us_$c = $&st
  * damping from the decrement over / under, both taken from vf; only where both stand above the
  * samples' spread at the end, else no ringing is resolved: a bound
  if (und > nzm) & (ovs > nzm)
    let lno = ln(ovs / und)
    let zeta = -lno / sqrt(pi^2 + lno^2)
    let pmst = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
    echo zeta_$c = $&zeta
  else
    echo clock-start step at code $c: no ringing resolved, zeta at least 1, the phase margin a bound, at least 76.3 deg
    let pmst = 76.3
  end
  echo pm_step_deg_$c = $&pmst
  let const.pmw = (const.pmw + pmst - abs(const.pmw - pmst)) / 2
  * (b) the sine: 100 kHz component of the difference over 20-70 us (indices 2000-6999,
  * five whole periods of the sine and 125 of the clock)
  let tt = time
  let cw = cos(2 * pi * 1e5 * tt)
  let sw = sin(2 * pi * 1e5 * tt)
  foreach j 2 3
    if $j = 2
      set pls = $pl2
    else
      set pls = $pl3
    end
    let dv = {$pls}.v(visl) - {$pl1}.v(visl)
    let dd = {$pls}.v(vdda) - {$pl1}.v(vdda)
    let dvc = mean(dv[2000,6999] * cw[2000,6999])
    let dvs = mean(dv[2000,6999] * sw[2000,6999])
    let ddc = mean(dd[2000,6999] * cw[2000,6999])
    let dds = mean(dd[2000,6999] * sw[2000,6999])
    let rj = 10 * log10((ddc^2 + dds^2) / (dvc^2 + dvs^2))
    let avis = 2000 * sqrt(dvc^2 + dvs^2)
    let avdd = 2000 * sqrt(ddc^2 + dds^2)
    echo sine run $j: $&avdd mV on VDDA, $&avis mV on the island at 100 kHz
    if $j = 2
      let rj1 = rj
    else
      let rj2 = rj
    end
  end
  let dif = rj1 - const.psacv
  let lin = rj2 - rj1
  echo psrr_tran_db_$c = $&rj1
  echo psrr_tran50_db_$c = $&rj2
  echo lin_db_$c = $&lin
  echo psrr_diff_db_$c = $&dif
  let adif = abs(dif)
  let const.dfw = (const.dfw + adif + abs(const.dfw - adif)) / 2
  let const.psw = (const.psw + rj1 - abs(const.psw - rj1)) / 2
  setplot const
  destroy all
end
echo pm_step_deg = $&const.pmw
echo pm_lstep_deg = $&const.plw
echo psrr_xdiff_db = $&const.dfw
echo psrr_tran_db = $&const.psw
echo tap_phase_deg = $&const.lgw
echo tap_lag_nocff_deg = $&const.lcw
echo replica_dv_mv = $&const.rdw
echo island_err_clk_mv = $&const.iew
.endc
.end
