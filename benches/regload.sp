* Ridge regload: island regulator DC load sweep 0-40 uA, codes 0 and 7
*
* Figures (Ridge architecture, Design decisions: Loop; review F10), no locked row:
*   visl_err_mv_<code>_<load>  VISL less its nominal value (0.95 V + k x 35.7 mV), load 0 or 40 uA
*   ota_out_v_<code>_40        OTA output (the Gm gate) at 40 uA
*   headroom_mv_<code>         OTA output headroom at 40 uA: how far the output can still rise before
*                              a device of its output branch leaves saturation: the lesser of
*                              Vsd - Vdsat of the output cascode (xc2) and of its input device (xp2)
*   in_sat_mv_<code>           saturation margin of the other input device (xp1), Vsd - Vdsat, at 40 uA
*   headroom_mv, in_sat_mv     the worst of both codes over the whole sweep
*   load_reg_mv_per_ua_<code>  VISL change per uA of load, 0-40 uA
* Load: a bench current source from the island, 0-40 uA in 5 uA steps, beside the divider inside the
* regulator; the core at rest adds about 1 uA of leakage at typical, left out here.
* The sf and fs crossings of F10 are not among the signoff corners; this deck runs at whatever
* corner it is given.

.include circuit/ridge_hvshift.spice
.include circuit/ridge_divider.spice
.include circuit/ridge_ota.spice
.include circuit/ridge_regulator.spice

vdda vdda_s 0 {vdda}
rdda vdda_s vdda 1
vdd  vdd_s 0 {vdd}
rdd  vdd_s vdd 1
vrf  vref_s 0 0.6
rrf  vref_s vref 1k
ib0  ib0 0 2u
ib7  ib7 0 2u
rt7  vdd t7 1k
x0   vdda vdd 0 vref ib0 0 0 0 visl0 ridge_regulator
x7   vdda vdd 0 vref ib7 t7 t7 t7 visl7 ridge_regulator
* load: iload on code 0, copied by f7 onto code 7
iload visl0 ls0 dc 0
vls0 ls0 0 dc 0
f7   visl7 0 vls0 1

.control
set num_threads=1
let hw = 1e6
let iw = 1e6
dc iload 0 40u 5u
foreach c 0 7
  if $c = 0
    let vnom = 0.95
  else
    let vnom = 0.95 + 7 * 0.0357
  end
  let err = 1000 * (v(visl{$c}) - vnom)
  * ridge_ota has PMOS cascodes (xc1, xc2) under its input pair: the output branch is xp2 then xc2
  let hdc = 1000 * (v(x{$c}.xota.c2) - v(x{$c}.gmg) - @n.x{$c}.xota.xc2.nsg13_hv_pmos[vdss])
  let hdp = 1000 * (v(x{$c}.xota.tail) - v(x{$c}.xota.c2) - @n.x{$c}.xota.xp2.nsg13_hv_pmos[vdss])
  let hd = (hdc + hdp - abs(hdc - hdp)) / 2
  let sm = 1000 * (v(x{$c}.xota.tail) - v(x{$c}.xota.c1) - @n.x{$c}.xota.xp1.nsg13_hv_pmos[vdss])
  let n = length(err)
  let e0 = err[0]
  let e40 = err[n-1]
  let g40 = v(x{$c}.gmg)[n-1]
  let hd40 = hd[n-1]
  let sm40 = sm[n-1]
  let lr = (e0 - e40) / 40
  echo visl_err_mv_{$c}_0 = $&e0
  echo visl_err_mv_{$c}_40 = $&e40
  echo ota_out_v_{$c}_40 = $&g40
  echo headroom_mv_$c = $&hd40
  echo in_sat_mv_$c = $&sm40
  echo load_reg_mv_per_ua_$c = $&lr
  let hmin = vecmin(hd)
  let smin = vecmin(sm)
  let const.hw = (const.hw + hmin - abs(const.hw - hmin)) / 2
  let const.iw = (const.iw + smin - abs(const.iw - smin)) / 2
end
echo headroom_mv = $&const.hw
echo in_sat_mv = $&const.iw
.endc
.end
