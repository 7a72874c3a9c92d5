Ridge noise: white noise of a latch node at its metastable point (estimate from .noise)
* One ridge_latch with its real loads (taps, XOR inputs, observe TGs as in latch_m), clock high on
* SN and RN, Q tied to QB by a 0 V probe: both NANDs sit at their switching threshold, the point that
* the latch leaves at each decision. A 1 A ac test current into the joined node gives the node's
* transimpedance Z(f); ngspice refers the output noise to that current (inoise, A/rtHz).
* Estimate (stated as such: ngspice has no periodic noise analysis, devices are silent in transient):
*  - input-referred current noise Si(f) = A/f + B; B, the white part, from 100 MHz and 1 GHz, where
*    flicker is ~10% and ~1% of Si (its corner is near 10 MHz) and Si has not yet started to rise
*    (above ~5 GHz the gate-induced part lifts it);
*  - R0 = Z at 1 kHz, fp = the -3 dB frequency of Z, C = 1/(2 pi fp R0) for the joined node;
*  - white output noise over the node's own (regeneration) bandwidth, single pole:
*    vn^2 = B * R0^2 * (pi/2) * fp.  Flicker below fclk/2 is a slow offset and earns no credit.
*  - per latch node (one NAND): gm = 1/(2 R0), C1 = C/2, vn1 = sqrt(2) * vn, in = gm * vn1,
*    the per-cycle noise current that a transient bench injects at one latch node.
* Prints vn_uv (one node), gm_us (one NAND), c_ff (one node), in_na, ktc_uv = sqrt(kT/C1) for
* comparison, fp_mhz, and vn_over_ktc = vn_uv/ktc_uv (review F11: within 1.5x either way).
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice

.param visl=0.95
Visl isl 0 {visl}
* clock high (evaluate) on both inputs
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

.control
set num_threads=1
op
let vq = v(q)
print vq
ac dec 20 1k 100G
let zm = mag(v(q))
meas ac r0 find zm at=1e3
let zh = r0/sqrt(2)
meas ac fp when zm=zh fall=1
noise v(q) Iin dec 10 1k 100G
setplot noise1
let sin2 = inoise_spectrum*inoise_spectrum
* dec 10 from 1 kHz: index 50 is 100 MHz, index 60 is 1 GHz
let f1 = frequency[50]
let f2 = frequency[60]
let s1 = sin2[50]
let s2 = sin2[60]
let r0 = ac1.r0
let fp = ac1.fp
print f1 f2 s1 s2
let bw = (real(f2)*s2 - real(f1)*s1)/(real(f2) - real(f1))
let vn2 = bw * r0 * r0 * 1.5708 * fp
let vn_uv = sqrt(2*vn2)*1e6
let gm_us = 1e6/(2*r0)
let c_ff = 1e15/(2*3.14159*fp*r0)/2
let in_na = (1/(2*r0))*sqrt(2*vn2)*1e9
let ktc_uv = sqrt(1.380649e-23*(273.15+$temp)/(c_ff*1e-15))*1e6
let fp_mhz = fp/1e6
print vn_uv gm_us c_ff in_na fp_mhz
echo temp is $temp
print ktc_uv
* F11's guard: the white node noise within 1.5x of sqrt(kT/C) of the node, either way
let vn_over_ktc = vn_uv/ktc_uv
print vn_over_ktc
.endc
.end
