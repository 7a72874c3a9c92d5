* Ridge island: regulator alone, island voltage against its code at both load ends
*
* Figures (Ridge architecture, Amendments after the first cut: Island accuracy; review R1, R2):
*   island_error_mv          worst |VISL - (0.95 V + k x 35.7 mV)| over codes 0 and 7 and island
*                            loads 0 and 40 uA (half a code step, 18 mV, at every corner)
*   island_err_mv_<k>_<load> the four signed errors (code k = 0 or 7, load 0 or 40 uA)
*   visl0_mv, visl7_mv       VISL at code 0 and at code 7 with no load, for the spread over mismatch
*                            samples (sigma <= 10 mV at tt)
*   visl_code_mv_<k>         VISL at each code k = 0..7 with no load, on a third regulator (below),
*                            for the datasheet's plot of the island against its code; no row reads it
* Load: a bench current sink from the island, 0 and 40 uA, beside the divider inside the regulator
* (1.2-1.5 uA); 40 uA is the clocked array's average current with margin. Two regulators, one at each
* code, share the rails, the reference and the load step (a current-controlled copy on code 7).

.include circuit/ridge_hvshift.spice
.include circuit/ridge_divider.spice
.include circuit/ridge_ota.spice
.include circuit/ridge_regulator.spice

* --- rails, reference and bias, each through a source resistance ---
vdda vdda_s 0 {vdda}
rdda vdda_s vdda 1
vdd  vdd_s 0 {vdd}
rdd  vdd_s vdd 1
vrf  vref_s 0 0.6
rrf  vref_s vref 1k
ib0  ib0 0 2u
ib7  ib7 0 2u
* code 0: trim inputs on VSS; code 7: on VDD through 1 kOhm
rt7  vdd t7 1k
x0   vdda vdd 0 vref ib0 0 0 0 visl0 ridge_regulator
x7   vdda vdd 0 vref ib7 t7 t7 t7 visl7 ridge_regulator
* --- island loads: iload on code 0, copied by f7 onto code 7 ---
iload visl0 ls0 dc 0
vls0 ls0 0 dc 0
f7   visl7 0 vls0 1
* --- the code sweep: a third regulator on rails, reference and bias of its own (the same sources and
*     resistances as above), no load, its trim bits set by bench switches (alter); it shares no node
*     with x0 and x7, so their figures are those of the two regulators alone
vdda8 vdda8_s 0 {vdda}
rdda8 vdda8_s vdda8 1
vdd8  vdd8_s 0 {vdd}
rdd8  vdd8_s vdd8 1
vrf8  vref8_s 0 0.6
rrf8  vref8_s vref8 1k
ib8   ib8 0 2u
* bit i on VDD through 1 kOhm (ru8<i> = 1k, rd8<i> = 1e12) or on VSS through 1 kOhm (swapped)
ru80  vdd8 t80 1e12
rd80  t80 0 1k
ru81  vdd8 t81 1e12
rd81  t81 0 1k
ru82  vdd8 t82 1e12
rd82  t82 0 1k
x8    vdda8 vdd8 0 vref8 ib8 t80 t81 t82 visl8 ridge_regulator

.control
set num_threads=1
dc iload 0 40u 40u
let v0 = 0.95
let v7 = 0.95 + 7 * 0.0357
let e00 = 1000 * (v(visl0)[0] - v0)
let e040 = 1000 * (v(visl0)[1] - v0)
let e70 = 1000 * (v(visl7)[0] - v7)
let e740 = 1000 * (v(visl7)[1] - v7)
let worst = abs(e00)
let worst = (worst + abs(e040) + abs(worst - abs(e040))) / 2
let worst = (worst + abs(e70) + abs(worst - abs(e70))) / 2
let worst = (worst + abs(e740) + abs(worst - abs(e740))) / 2
let vi0 = 1000 * v(visl0)[0]
let vi7 = 1000 * v(visl7)[0]
echo island_err_mv_0_0 = $&e00
echo island_err_mv_0_40 = $&e040
echo island_err_mv_7_0 = $&e70
echo island_err_mv_7_40 = $&e740
echo island_error_mv = $&worst
echo visl0_mv = $&vi0
echo visl7_mv = $&vi7
* the island at each code, no load (third regulator; TRIM0 is the code's lowest bit)
foreach k 0 1 2 3 4 5 6 7
  let kk = $k
  let b2 = floor(kk/4)
  let b1 = floor(kk/2) - 2*b2
  let b0 = kk - 2*floor(kk/2)
  let ru = 1e12 - b0*(1e12 - 1e3)
  let rd = 1e3 + b0*(1e12 - 1e3)
  alter ru80 = $&ru
  alter rd80 = $&rd
  let ru = 1e12 - b1*(1e12 - 1e3)
  let rd = 1e3 + b1*(1e12 - 1e3)
  alter ru81 = $&ru
  alter rd81 = $&rd
  let ru = 1e12 - b2*(1e12 - 1e3)
  let rd = 1e3 + b2*(1e12 - 1e3)
  alter ru82 = $&ru
  alter rd82 = $&rd
  op
  let vk = 1000 * v(visl8)
  echo visl_code_mv_$k = $&vk
end
.endc
.end
