* Ridge psrr: rejection of the analog rail at the island, 100 kHz
*
* Figure (Ridge architecture, Design decisions: Rejection; review F3):
*   psrr_db   worst rejection, VDDA to VISL at 100 kHz, of codes 0 and 7 at both load ends
*             (locked: >= 26 dB; target 32 dB)
* Also printed for each case (0l, 0h, 7l, 7h: code, light or heavy):
*   isl_ua_*    island load current at the operating point (core and test resistor; the divider's
*               1.2-1.5 uA inside the regulator comes on top)
*   visl_*      island voltage at the operating point
*   psrr_db_*   rejection at 100 kHz
*   psrr_min_db_*  lowest rejection from 1 kHz to 100 MHz
* Curves (wrdata into the run's folder, for the datasheet's plots; no row reads them):
*   psrr_<case>.dat   frequency (Hz) and rejection (dB) from 1 kHz to 100 MHz
* Loads (F3): CLK held low, so the latches sit in reset. Light end: the whole core at rest. Heavy end:
* the same plus a kit rppd resistor drawing twice the average island current, 70 uA at either code.
* .ac with 1 V on VDDA; the reference and the bias come from sources tied to ground, so only the rail
* moves (the bias current source follows the rail through the IBIAS diode, as a current source does).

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

* --- rails, reference and bias, each through a source resistance ---
vdda vdda_s 0 dc {vdda} ac 1
rdda vdda_s vdda 1
vdd  vdd_s 0 {vdd}
rdd  vdd_s vdd 1
vrf  vref_s 0 0.6
rrf  vref_s vref 1k
ib1  ib1 0 2u
* trim code: tr to VDD through rup (code 7) or to VSS through rdn (code 0); bench switches, set by alter
rup  vdd tr 1e12
rdn  tr 0 1k
xreg vdda vdd 0 vref ib1 tr tr tr visl ridge_regulator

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

* KLU: the sparse solver takes about twice as long on the core's 4,000 devices (no .noise here)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let psw = 1000
* one netlist for all cases: the bench switches are changed by alter, never by reset
foreach k 1 2 3 4
  if $k = 1
    set case = "0l"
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
  ac dec 10 1k 100meg
  let rej = -db(v(visl))
  wrdata psrr_{$case}.dat rej
  meas ac ps find rej at=100k
  meas ac psmin min rej
  echo psrr_db_$case = $&ps
  echo psrr_min_db_$case = $&psmin
  let const.psw = (const.psw + ps - abs(const.psw - ps)) / 2
end
echo psrr_db = $&const.psw
.endc
.end
