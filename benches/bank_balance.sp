Ridge bank_balance: systematic balance skew of each of the 16 units in its bank's real loads
* Hand-written (no part of this deck is generated); one bench, its rows in signoff/ridge.toml or benches/recorded/.
* The array (extracted under signoff run; --schematic for the schematic) with the bank's own trees
* on its 64 taps (ridge_bank_trees, the bank's inner level): each QX tap drives one level-1 XOR of
* the parity tree, each BX tap one input of its shadow XOR, each QO tap one TG of the observe tree and
* each BO tap its dummy TG (Ridge architecture, Design decisions: Balance; review F1, F4). The
* units are drawn alike, so a tap without its load, or with two, moves that unit's skew away from
* the others' (spread_ps); T1 stands between the latch node and these loads, so such a slip moves a
* skew by tens of fs, not by ps. No mismatch, no noise, on a bench
* island at code 0: 0.95 V through 10 ohm into 30 pF of cap_cmim. The select is static at unit 0
* (S3:0 = 0): its QO branch is on through the observe tree, as in a production read of that unit.
* Each unit's SN and RN come from their own bench sources (80 ps edges, 100 ohm), RN sk<i> after SN,
* as in the array_skew bench; unlike there, the XORs' other inputs are the neighbouring units' taps,
* which evaluate at the same edge (as in the bank).
* A unit's balance skew is the RN-after-SN skew at which it resolves either way: with RN later, SN
* wins and Q falls (QX high). All 16 are bisected together, one transient a step, each unit on its
* own parameter: the bracket +-brk (5 ps) is checked first (its ends must resolve opposite ways in
* every unit), then 14 halvings (0.6 fs at 5 ps).
* Prints: skew_ps_0 .. skew_ps_15 (each unit's skew), max_skew_ps (largest |skew|), spread_ps (largest - smallest).
.include circuit/ridge_latch.spice
.include circuit/ridge_tap.spice
.include circuit/ridge_xor2.spice
.include circuit/ridge_tgate.spice
.include circuit/ridge_array16.spice
.include circuit/ridge_bank.spice

.param visl=0.95 t0=1n tedge=80p brk=5p
.csparam bracket={brk}
.param sk0=0 sk1=0 sk2=0 sk3=0 sk4=0 sk5=0 sk6=0 sk7=0
.param sk8=0 sk9=0 sk10=0 sk11=0 sk12=0 sk13=0 sk14=0 sk15=0
* --- island: code 0 from a bench supply
Vsup vsup 0 {visl}
Rsup vsup isl 10
xcl isl 0 cap_cmim w=100u l=100u m=2

* --- one unit's bench: its SN and RN sources, RN 'sk' after SN
.subckt unit_src SN RN params: sk=0
Vsn sn_s 0 pwl(0 0 {t0} 0 {t0+tedge} {visl})
Vrn rn_s 0 pwl(0 0 {t0+sk} 0 {t0+sk+tedge} {visl})
Rsn sn_s SN 100
Rrn rn_s RN 100
.ends unit_src
xu0 sn0 rn0 unit_src sk={sk0}
xu1 sn1 rn1 unit_src sk={sk1}
xu2 sn2 rn2 unit_src sk={sk2}
xu3 sn3 rn3 unit_src sk={sk3}
xu4 sn4 rn4 unit_src sk={sk4}
xu5 sn5 rn5 unit_src sk={sk5}
xu6 sn6 rn6 unit_src sk={sk6}
xu7 sn7 rn7 unit_src sk={sk7}
xu8 sn8 rn8 unit_src sk={sk8}
xu9 sn9 rn9 unit_src sk={sk9}
xu10 sn10 rn10 unit_src sk={sk10}
xu11 sn11 rn11 unit_src sk={sk11}
xu12 sn12 rn12 unit_src sk={sk12}
xu13 sn13 rn13 unit_src sk={sk13}
xu14 sn14 rn14 unit_src sk={sk14}
xu15 sn15 rn15 unit_src sk={sk15}
xa sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15
+ qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ isl 0 ridge_array16

* --- the bank's trees on the taps; select static at unit 0 (S3:0 = 0, complements high)
xt qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ par obs 0 isl 0 isl 0 isl 0 isl isl 0 ridge_bank_trees
* --- PAR and OBS into their next stages in the core: one XOR input (other input low), one TG (off)
xnp par 0 parn isl 0 ridge_xor2
xno obs obsn 0 isl isl 0 ridge_tgate

.options method=gear reltol=1e-4
.control
set num_threads=1
setplot const
save v(qx0) v(qx1) v(qx2) v(qx3) v(qx4) v(qx5) v(qx6) v(qx7)
save v(qx8) v(qx9) v(qx10) v(qx11) v(qx12) v(qx13) v(qx14) v(qx15)
let n = 16
let lo = vector(16)*0 - bracket
let hi = vector(16)*0 + bracket
let qhi = vector(16)
let bad = 0
* pass 0 and 1: the bracket's ends; then the halvings
let step = 0
while step < 16
  if step = 0
    let sk = lo
  end
  if step = 1
    let sk = hi
  end
  if step > 1
    let sk = (lo + hi)/2
  end
  let i = 0
  while i < n
    let m = sk[i]
    alterparam sk$&i = $&m
    let i = i + 1
  end
  reset
  tran 10p 3.5n 0 20p
  let i = 0
  while i < n
    let vq = v(qx$&i)
    let qhi[i] = vq[length(vq)-1]
    let i = i + 1
  end
  destroy all
  setplot const
  let i = 0
  while i < n
    if step = 0
      if qhi[i] > 0.475
        let bad = bad + 1
      end
    end
    if step = 1
      if qhi[i] < 0.475
        let bad = bad + 1
      end
    end
    if step > 1
      if qhi[i] > 0.475
        let hi[i] = sk[i]
      else
        let lo[i] = sk[i]
      end
    end
    let i = i + 1
  end
  let step = step + 1
end
if bad > 0
  echo bank_balance: a unit's balance skew lies outside the bracket, no figures
  quit 1
end
let skew = (lo + hi)/2*1e12
let i = 0
let smax = skew[0]
let smin = skew[0]
let amax = 0
while i < n
  let s = skew[i]
  echo skew_ps_$&i = $&s
  if s > smax
    let smax = s
  end
  if s < smin
    let smin = s
  end
  if abs(s) > amax
    let amax = abs(s)
  end
  let i = i + 1
end
let max_skew_ps = amax
let spread_ps = smax - smin
print max_skew_ps spread_ps
.endc
.end
