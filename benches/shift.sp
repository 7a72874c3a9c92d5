Ridge shift: both level shifters with their next stage, both directions, at the rail crossings
* Hand-written (no part of this deck is generated); one bench, its rows in signoff/ridge.toml or benches/recorded/.
* ridge_lshift: island 0.95 / 1.20 V into core 1.08 / 1.32 V, driving a sg13g2_dfrbp_1 D pin.
* ridge_hvshift: core 1.08 / 1.32 V into analog 3.0 / 3.6 V, driving the trim-mux gates of a
* ridge_divider (T0 and T0B), the load it has inside the regulator.
* The rails are set here, not from the corner, because the crossings are the point (review F8:
* low island into high core rail, low core rail into high analog rail); process and temperature
* come from the corner. Input rises at 0.1 us and falls at 5.1 us (100 ps source edges through
* the driving stage's output resistance). A flip counts when the output reaches 90% of its swing
* (10% for a fall) before the next input edge; delays are 50%-to-50%.
* Prints flips (of 24), lshift_delay_ps and hvshift_delay_ns (worst of all cases and directions).
.include circuit/ridge_lshift.spice
.include circuit/ridge_divider.spice
.include circuit/ridge_hvshift.spice

* --- lshift case 0: VISL 0.95 V, VDD 1.08 V
vli0 isl0 0 0.95
vld0 vddl0 0 1.08
vla0 la0_s 0 pwl(0 0 100n 0 100.1n 0.95 5100n 0.95 5100.1n 0)
rla0 la0_s la0 2k          ; output resistance of the last parity XOR (estimate)
xls0 la0 ly0 isl0 vddl0 0 ridge_lshift
xlff0 lq0 lqn0 0 ly0 vddl0 vddl0 0 sg13g2_dfrbp_1   ; next stage: flip-flop D pin

* --- lshift case 1: VISL 0.95 V, VDD 1.32 V
vli1 isl1 0 0.95
vld1 vddl1 0 1.32
vla1 la1_s 0 pwl(0 0 100n 0 100.1n 0.95 5100n 0.95 5100.1n 0)
rla1 la1_s la1 2k          ; output resistance of the last parity XOR (estimate)
xls1 la1 ly1 isl1 vddl1 0 ridge_lshift
xlff1 lq1 lqn1 0 ly1 vddl1 vddl1 0 sg13g2_dfrbp_1   ; next stage: flip-flop D pin

* --- lshift case 2: VISL 1.2 V, VDD 1.08 V
vli2 isl2 0 1.2
vld2 vddl2 0 1.08
vla2 la2_s 0 pwl(0 0 100n 0 100.1n 1.2 5100n 1.2 5100.1n 0)
rla2 la2_s la2 2k          ; output resistance of the last parity XOR (estimate)
xls2 la2 ly2 isl2 vddl2 0 ridge_lshift
xlff2 lq2 lqn2 0 ly2 vddl2 vddl2 0 sg13g2_dfrbp_1   ; next stage: flip-flop D pin

* --- lshift case 3: VISL 1.2 V, VDD 1.32 V
vli3 isl3 0 1.2
vld3 vddl3 0 1.32
vla3 la3_s 0 pwl(0 0 100n 0 100.1n 1.2 5100n 1.2 5100.1n 0)
rla3 la3_s la3 2k          ; output resistance of the last parity XOR (estimate)
xls3 la3 ly3 isl3 vddl3 0 ridge_lshift
xlff3 lq3 lqn3 0 ly3 vddl3 vddl3 0 sg13g2_dfrbp_1   ; next stage: flip-flop D pin

* --- divider supply for the trim-mux loads (its level does not bear on the gate load)
vdv visl_d 0 1.1

* --- hvshift case 0: VDD 1.08 V, VDDA 3.0 V
vhd0 vddh0 0 1.08
vha0 vdda0 0 3.0
vhi0 ha0_s 0 pwl(0 0 100n 0 100.1n 1.08 5100n 1.08 5100.1n 0)
rhi0 ha0_s ha0 1k          ; static TRIM pin driven through 1 kohm
xhs0 ha0 hy0 hyb0 vddh0 vdda0 0 ridge_hvshift
xdv0 visl_d fb0 hy0 hyb0 0 vdda0 0 vdda0 0 ridge_divider   ; next stage: bit-0 mux gates
cfb0 fb0 0 20f               ; estimated load: OTA gate and wire

* --- hvshift case 1: VDD 1.08 V, VDDA 3.6 V
vhd1 vddh1 0 1.08
vha1 vdda1 0 3.6
vhi1 ha1_s 0 pwl(0 0 100n 0 100.1n 1.08 5100n 1.08 5100.1n 0)
rhi1 ha1_s ha1 1k          ; static TRIM pin driven through 1 kohm
xhs1 ha1 hy1 hyb1 vddh1 vdda1 0 ridge_hvshift
xdv1 visl_d fb1 hy1 hyb1 0 vdda1 0 vdda1 0 ridge_divider   ; next stage: bit-0 mux gates
cfb1 fb1 0 20f               ; estimated load: OTA gate and wire

* --- hvshift case 2: VDD 1.32 V, VDDA 3.0 V
vhd2 vddh2 0 1.32
vha2 vdda2 0 3.0
vhi2 ha2_s 0 pwl(0 0 100n 0 100.1n 1.32 5100n 1.32 5100.1n 0)
rhi2 ha2_s ha2 1k          ; static TRIM pin driven through 1 kohm
xhs2 ha2 hy2 hyb2 vddh2 vdda2 0 ridge_hvshift
xdv2 visl_d fb2 hy2 hyb2 0 vdda2 0 vdda2 0 ridge_divider   ; next stage: bit-0 mux gates
cfb2 fb2 0 20f               ; estimated load: OTA gate and wire

* --- hvshift case 3: VDD 1.32 V, VDDA 3.6 V
vhd3 vddh3 0 1.32
vha3 vdda3 0 3.6
vhi3 ha3_s 0 pwl(0 0 100n 0 100.1n 1.32 5100n 1.32 5100.1n 0)
rhi3 ha3_s ha3 1k          ; static TRIM pin driven through 1 kohm
xhs3 ha3 hy3 hyb3 vddh3 vdda3 0 ridge_hvshift
xdv3 visl_d fb3 hy3 hyb3 0 vdda3 0 vdda3 0 ridge_divider   ; next stage: bit-0 mux gates
cfb3 fb3 0 20f               ; estimated load: OTA gate and wire

.save v(la0) v(ly0) v(ha0) v(hy0) v(hyb0) v(la1) v(ly1) v(ha1) v(hy1) v(hyb1)
+ v(la2) v(ly2) v(ha2) v(hy2) v(hyb2) v(la3) v(ly3) v(ha3) v(hy3) v(hyb3)
.tran 1n 10u 0 20n
.control
run
let flips = 0
let dl = 0
let dh = 0
meas tran lh0 find v(ly0) at=4.9e-06
meas tran ll0 find v(ly0) at=9.9e-06
if lh0 > 0.972
  let flips = flips + 1
end
if ll0 < 0.108
  let flips = flips + 1
end
meas tran lr0 trig v(la0) val=0.475 rise=1 targ v(ly0) val=0.54 rise=1
meas tran lf0 trig v(la0) val=0.475 fall=1 targ v(ly0) val=0.54 fall=1
if lr0 > dl
  let dl = lr0
end
if lf0 > dl
  let dl = lf0
end
meas tran lh1 find v(ly1) at=4.9e-06
meas tran ll1 find v(ly1) at=9.9e-06
if lh1 > 1.188
  let flips = flips + 1
end
if ll1 < 0.132
  let flips = flips + 1
end
meas tran lr1 trig v(la1) val=0.475 rise=1 targ v(ly1) val=0.66 rise=1
meas tran lf1 trig v(la1) val=0.475 fall=1 targ v(ly1) val=0.66 fall=1
if lr1 > dl
  let dl = lr1
end
if lf1 > dl
  let dl = lf1
end
meas tran lh2 find v(ly2) at=4.9e-06
meas tran ll2 find v(ly2) at=9.9e-06
if lh2 > 0.972
  let flips = flips + 1
end
if ll2 < 0.108
  let flips = flips + 1
end
meas tran lr2 trig v(la2) val=0.6 rise=1 targ v(ly2) val=0.54 rise=1
meas tran lf2 trig v(la2) val=0.6 fall=1 targ v(ly2) val=0.54 fall=1
if lr2 > dl
  let dl = lr2
end
if lf2 > dl
  let dl = lf2
end
meas tran lh3 find v(ly3) at=4.9e-06
meas tran ll3 find v(ly3) at=9.9e-06
if lh3 > 1.188
  let flips = flips + 1
end
if ll3 < 0.132
  let flips = flips + 1
end
meas tran lr3 trig v(la3) val=0.6 rise=1 targ v(ly3) val=0.66 rise=1
meas tran lf3 trig v(la3) val=0.6 fall=1 targ v(ly3) val=0.66 fall=1
if lr3 > dl
  let dl = lr3
end
if lf3 > dl
  let dl = lf3
end
meas tran hh0 find v(hy0) at=4.9e-06
meas tran hl0 find v(hy0) at=9.9e-06
meas tran bl0 find v(hyb0) at=4.9e-06
meas tran bh0 find v(hyb0) at=9.9e-06
if hh0 > 2.7
  let flips = flips + 1
end
if hl0 < 0.3
  let flips = flips + 1
end
if bl0 < 0.3
  let flips = flips + 1
end
if bh0 > 2.7
  let flips = flips + 1
end
meas tran hr0 trig v(ha0) val=0.54 rise=1 targ v(hy0) val=1.5 rise=1
meas tran hf0 trig v(ha0) val=0.54 fall=1 targ v(hy0) val=1.5 fall=1
meas tran br0 trig v(ha0) val=0.54 fall=1 targ v(hyb0) val=1.5 rise=1
meas tran bf0 trig v(ha0) val=0.54 rise=1 targ v(hyb0) val=1.5 fall=1
if hr0 > dh
  let dh = hr0
end
if hf0 > dh
  let dh = hf0
end
if br0 > dh
  let dh = br0
end
if bf0 > dh
  let dh = bf0
end
meas tran hh1 find v(hy1) at=4.9e-06
meas tran hl1 find v(hy1) at=9.9e-06
meas tran bl1 find v(hyb1) at=4.9e-06
meas tran bh1 find v(hyb1) at=9.9e-06
if hh1 > 3.24
  let flips = flips + 1
end
if hl1 < 0.36
  let flips = flips + 1
end
if bl1 < 0.36
  let flips = flips + 1
end
if bh1 > 3.24
  let flips = flips + 1
end
meas tran hr1 trig v(ha1) val=0.54 rise=1 targ v(hy1) val=1.8 rise=1
meas tran hf1 trig v(ha1) val=0.54 fall=1 targ v(hy1) val=1.8 fall=1
meas tran br1 trig v(ha1) val=0.54 fall=1 targ v(hyb1) val=1.8 rise=1
meas tran bf1 trig v(ha1) val=0.54 rise=1 targ v(hyb1) val=1.8 fall=1
if hr1 > dh
  let dh = hr1
end
if hf1 > dh
  let dh = hf1
end
if br1 > dh
  let dh = br1
end
if bf1 > dh
  let dh = bf1
end
meas tran hh2 find v(hy2) at=4.9e-06
meas tran hl2 find v(hy2) at=9.9e-06
meas tran bl2 find v(hyb2) at=4.9e-06
meas tran bh2 find v(hyb2) at=9.9e-06
if hh2 > 2.7
  let flips = flips + 1
end
if hl2 < 0.3
  let flips = flips + 1
end
if bl2 < 0.3
  let flips = flips + 1
end
if bh2 > 2.7
  let flips = flips + 1
end
meas tran hr2 trig v(ha2) val=0.66 rise=1 targ v(hy2) val=1.5 rise=1
meas tran hf2 trig v(ha2) val=0.66 fall=1 targ v(hy2) val=1.5 fall=1
meas tran br2 trig v(ha2) val=0.66 fall=1 targ v(hyb2) val=1.5 rise=1
meas tran bf2 trig v(ha2) val=0.66 rise=1 targ v(hyb2) val=1.5 fall=1
if hr2 > dh
  let dh = hr2
end
if hf2 > dh
  let dh = hf2
end
if br2 > dh
  let dh = br2
end
if bf2 > dh
  let dh = bf2
end
meas tran hh3 find v(hy3) at=4.9e-06
meas tran hl3 find v(hy3) at=9.9e-06
meas tran bl3 find v(hyb3) at=4.9e-06
meas tran bh3 find v(hyb3) at=9.9e-06
if hh3 > 3.24
  let flips = flips + 1
end
if hl3 < 0.36
  let flips = flips + 1
end
if bl3 < 0.36
  let flips = flips + 1
end
if bh3 > 3.24
  let flips = flips + 1
end
meas tran hr3 trig v(ha3) val=0.66 rise=1 targ v(hy3) val=1.8 rise=1
meas tran hf3 trig v(ha3) val=0.66 fall=1 targ v(hy3) val=1.8 fall=1
meas tran br3 trig v(ha3) val=0.66 fall=1 targ v(hyb3) val=1.8 rise=1
meas tran bf3 trig v(ha3) val=0.66 rise=1 targ v(hyb3) val=1.8 fall=1
if hr3 > dh
  let dh = hr3
end
if hf3 > dh
  let dh = hf3
end
if br3 > dh
  let dh = br3
end
if bf3 > dh
  let dh = bf3
end
let lshift_delay_ps = dl*1e12
let hvshift_delay_ns = dh*1e9
print flips lshift_delay_ps hvshift_delay_ns
.endc
.end
