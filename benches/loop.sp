* Ridge loop: island regulator loop gain and phase margin, Tian probe at the OTA output
* Hand-written (no part of this deck is generated); one bench, its rows in signoff/ridge.toml or benches/recorded/.
*
* Figure (Ridge architecture, Design decisions: Loop; review F3, F5, F14):
*   pm_deg   worst phase margin of codes 0 and 7 at both load ends (locked: >= 45 deg)
* Also printed for each case (0l, 0h, 7l, 7h: code, light or heavy):
*   isl_ua_*        island load current at the operating point (core and test resistor; the divider's
*                   1.2-1.5 uA inside the regulator comes on top)
*   visl_*          island voltage at the operating point
*   ota_a_db_*      OTA gain with its real load (the Gm gate), at 10 kHz: T over the rest of the loop,
*                   the Gm gate to the divider tap, taken from the voltage-injection run
*   ota_pole_mhz_*  OTA -3 dB frequency with that load
*   ugb_mhz_*       loop unity-gain frequency
*   pole_ratio_*    OTA pole over unity-gain frequency (>= 5 asked)
*   pm_deg_*        phase margin
* And the worst over the four cases: pole_ratio (review F14, >= 5) beside pm_deg; replica_dv_mv (below).
* Curves (wrdata into the run's folder, for the datasheet's plots; no row reads them):
*   loop_<case>.dat   frequency (Hz), loop gain (dB) and its phase (deg) from 10 kHz to 50 MHz
* Loads (F3): CLK held low, so the latches sit in reset. Light end: the whole core at rest. Heavy end:
* the same plus a kit rppd resistor drawing twice the average island current, 70 uA at either code.
* The loop is broken between the OTA output and the Gm gate by a Tian probe (series voltage injection,
* shunt current injection; T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))), so the divider, its tap pole
* and every loading stay inside the loop (F5). The probe needs a series source, which the IP may not
* hold: reg_tian below is ridge_regulator's netlist with the probe added, and the deck checks it
* against ridge_regulator itself at one operating point (replica_dv_mv, the island voltages' gap).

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
.include circuit/ridge_core.spice

* --- ridge_regulator with a Tian probe between the OTA output (gmga) and the Gm gate (gmg) ---
.subckt reg_tian VDDA VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 VISL vin=0 iin=0
xrf  VREF vrf  VSS rhigh w=0.5u l=617.5u m=1
xcf  vrf  VSS  cap_cmim w=65.8u l=65.8u m=1
xota vrf fb gmga IBIAS VDDA VSS ridge_ota
xdiv VISL fb t0 t0b t1 t1b t2 t2b VSS ridge_divider
xs0  TRIM0 t0 t0b VDD VDDA VSS ridge_hvshift
xs1  TRIM1 t1 t1b VDD VDDA VSS ridge_hvshift
xs2  TRIM2 t2 t2b VDD VDDA VSS ridge_hvshift
vi   gmg  gmga dc 0 ac {vin}
ii   VSS  gmg  dc 0 ac {iin}
xgm  pg   gmg  gs   VSS  sg13_hv_nmos w=2u l=0.5u ng=1 m=1
xrs  gs   VSS  VSS rhigh w=0.5u l=10u m=1
xpdi pg   pg   VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xpas VISL pg   VDDA VDDA sg13_hv_pmos w=80u l=0.5u ng=40 m=1
xcl  VISL VSS  cap_cmim w=100u l=100u m=14
.ends reg_tian

* --- rails, reference and bias, each through a source resistance ---
vdda vdda_s 0 {vdda}
rdda vdda_s vdda 1
vdd  vdd_s 0 {vdd}
rdd  vdd_s vdd 1
vrf  vref_s 0 0.6
rrf  vref_s vref 1k
ib1  ib1 0 2u
* trim code: tr to VDD through rup (code 7) or to VSS through rdn (code 0); bench switches, set by alter
rup  vdd tr 1e12
rdn  tr 0 1k
xr   vdda vdd 0 vref ib1 tr tr tr visl reg_tian vin=1 iin=0

* --- island: ammeter, core at rest (CLK low through 1 kOhm), heavy-end resistors ---
vm   visl isl dc 0
vck  ck_s 0 0
rck  ck_s ck 1k
xcore ck par obs 0 0 0 0 0 0 0 isl 0 ridge_core
* rppd, 2 um wide, 129 Ohm/um typical: 106 um (13.7 kOhm) for code 0 and 134 um (17.4 kOhm) for
* code 7 draw 70 uA at the island voltage; rs0/rs7 (bench switches, set by alter) connect one of them
xrh0 isl nh0 0 rppd w=2u l=106u m=1
rs0  nh0 0 1e12
xrh7 isl nh7 0 rppd w=2u l=134u m=1
rs7  nh7 0 1e12

* --- replica check: ridge_regulator and reg_tian side by side, same resistive load ---
ib2  ib2 0 2u
ib3  ib3 0 2u
xchk1 vdda vdd 0 vref ib2 0 0 0 vc1 ridge_regulator
xchk2 vdda vdd 0 vref ib3 0 0 0 vc2 reg_tian vin=0 iin=0
rc1  vc1 0 30k
rc2  vc2 0 30k

* KLU: the sparse solver takes about twice as long on the core's 4,000 devices (no .noise here)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pmw = 1000
let prw = 1000
op
let dv = 1000 * abs(v(vc1) - v(vc2))
echo replica_dv_mv = $&dv
* one netlist for all cases: bench switches and injections are changed by alter, never by reset
foreach k 1 2 3 4
  if $k = 1
    set case = "0l"
    alter rup = 1e12
    alter rdn = 1k
    alter rs0 = 1e12
    alter rs7 = 1e12
  end
  if $k = 2
    set case = "0h"
    alter rs0 = 1e-3
  end
  if $k = 3
    set case = "7l"
    alter rup = 1k
    alter rdn = 1e12
    alter rs0 = 1e12
    alter rs7 = 1e12
  end
  if $k = 4
    set case = "7h"
    alter rs7 = 1e-3
  end
  op
  let iisl = 1e6 * i(vm)
  let vop = v(visl)
  echo isl_ua_$case = $&iisl
  echo visl_$case = $&vop
  * voltage injection
  alter @v.xr.vi[acmag] = 1
  alter @i.xr.ii[acmag] = 0
  ac dec 10 10k 50meg
  let g1 = v(xr.gmg)
  let i1 = v.xr.vi#branch
  let hr = v(xr.fb) / v(xr.gmg)
  set pv = $curplot
  * current injection
  alter @v.xr.vi[acmag] = 0
  alter @i.xr.ii[acmag] = 1
  ac dec 10 10k 50meg
  let g2 = v(xr.gmg)
  let i2 = v.xr.vi#branch
  let t = -1 / (1 - 1 / (2 * ({$pv}.i1 * g2 - {$pv}.g1 * i2) + {$pv}.g1 + i2))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  wrdata loop_{$case}.dat tdb tph
  meas ac ugb when tdb=0 fall=1
  meas ac phu find tph at=$&ugb
  let pm = 180 + phu
  * OTA transfer with its real load: the loop gain over the rest of the loop (Gm gate to tap)
  let hdb = db(t / {$pv}.hr)
  meas ac adb find hdb at=10k
  let hpole = adb - 3
  meas ac fp when hdb=$&hpole fall=1
  let ugbm = ugb / 1e6
  let fpm = fp / 1e6
  let ratio = fp / ugb
  echo ota_a_db_$case = $&adb
  echo ota_pole_mhz_$case = $&fpm
  echo ugb_mhz_$case = $&ugbm
  echo pole_ratio_$case = $&ratio
  echo pm_deg_$case = $&pm
  let const.pmw = (const.pmw + pm - abs(const.pmw - pm)) / 2
  let const.prw = (const.prw + ratio - abs(const.prw - ratio)) / 2
end
echo pm_deg = $&const.pmw
* review F14: the OTA pole over the UGB, worst of the four cases (>= 5 wanted)
echo pole_ratio = $&const.prw
.endc
.end
