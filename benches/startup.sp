* Ridge startup: island regulator in every order of rail, bias and reference arrival, and on trim steps
* Hand-written (no part of this deck is generated); one bench, its rows in signoff/ridge.toml or benches/recorded/.
*
* Figures (Ridge architecture, Design decisions: Start-up and mode changes; review F6, F9):
*   peak_v     highest VISL over all cases (locked: <= 1.32 V, the lv devices' ceiling)
*   settle_us  longest time from the event (last of rail, bias and reference arriving, VDD arriving or
*              lost, or a trim step) until VISL stays within 2% of its final value (locked: <= 100 us)
*   lv_max_v   largest voltage on an lv device terminal (the core rail and the island), all cases
*   hv_max_v   largest voltage on an hv device terminal (the analog rail and the regulator's nodes)
* Cases, one transient each (alterparam/reset), 30 us of set-up, the event at 30 us (case 1: the end of
* the VDDA ramp), then 100 us (170 us for case 3, whose reference low-pass alone takes up to 70 us):
*   1 VDDA ramp 0 -> vdda in 10 us, bias, reference and VDD present, code 7
*   2 IBIAS late: rail up, no bias current until 30 us (the Gm-gate pull-down must hold VISL low), code 7
*   3 VREF late: reference steps 0 -> 0.6 V at 30 us, code 7
*   4 VDD late: core rail (which makes TRIM) absent, code reads 0; VDD and TRIM = 7 arrive at 30 us
*   5 VDD lost while VDDA is up: code 7 -> default 0 at 30 us, clock stopped (no core rail)
*   6 TRIM 0 -> 7 while clocked
*   7 TRIM 7 -> 0 while clocked
*   8 TRIM 7 -> 0 with the clock stopped: only the divider (3.0 uA at 1.2 V) pulls the island down
* Island load. The core at rest is stood in for by its capacitance (cload: the banks' MOS
* decoupling, 8 x 13.6 pF in ridge_bank; the latches' own node capacitance is left out) until the core itself is run here; its leakage is left out, which is the slow case
* for the 7 -> 0 steps. While clocked, a bench load reproduces the core's charge per clock at
* 2.5 MHz: 21.1 pC a cycle at 1.2 V, the largest the whole-macro runs measured (the .ci/run of
* d6c8ea9: ff, code 7; 12.1 pC at ss, code 0; the first cut's estimate was 8 pC), split 11.8 pC on
* the rising edge and 9.3 pC on the falling one as the plan's first estimate split it (Ridge architecture, Design decisions: Edge
* charge and droop), scaled with VISL as the charge of capacitances is; each edge is a 2 ns
* conductance pulse.
* Clocked cases are judged on VISL sampled just before each rising edge (the island recovered from
* the previous edges), every 400 ns; the other cases on the same 400 ns grid.

.include circuit/ridge_hvshift.spice
.include circuit/ridge_divider.spice
.include circuit/ridge_ota.spice
.include circuit/ridge_regulator.spice

* --- case parameters (defaults: case 1) ---
.param ta=1u tramp=10u tb=0 tv=0 vref0=0.6 td=0 tdl=1 vdd0=1
.param ttrim=1 k0=7 k1=7 gr=0 gf=0
.param cload=109p

* --- analog rail: ramp from ta over tramp, 1 Ohm of source and wiring resistance ---
vdda vdda_s 0 pwl(0 0 {ta} 0 {ta+tramp} {vdda})
rdda vdda_s vdda 1
* --- core rail: vdd0 at t = 0 (1 = present), arrives at td, is lost at tdl; 2 us edges ---
vdd  vdd_s 0 pwl(0 {vdd0*vdd} {td} {vdd0*vdd} {td+2u} {vdd} {tdl} {vdd} {tdl+2u} 0)
rdd  vdd_s vdd 1
* --- reference: vref0 until tv, then 0.6 V, 1 us edge, 1 kOhm source ---
vrf  vref_s 0 pwl(0 {vref0} {tv} {vref0} {tv+1u} 0.6)
rrf  vref_s vref 1k
* --- bias: 2 uA drawn out of IBIAS from tb on (0 before), 1 us edge ---
ibs  ibias 0 pwl(0 0 {tb} 0 {tb+1u} 2u)
* --- trim bits: made by core logic on VDD; code k0 before ttrim, k1 after; 100 ps edges, 1 kOhm ---
* The edge comes from a PWL selector (0 before ttrim, 1 after 100 ps), which gives the solver its
* breakpoints; a step inside the B-source (time < ttrim) had none and stopped case 6 at fs, -20 C
* with "timestep too small" 1 ns before the step.
vsel tsel 0 pwl(0 0 {ttrim} 0 {ttrim+100p} 1)
btr0 tr0_s 0 v = v(vdd) * ((1 - v(tsel)) * floor(k0 - 2*floor(k0/2)) + v(tsel) * floor(k1 - 2*floor(k1/2)))
btr1 tr1_s 0 v = v(vdd) * ((1 - v(tsel)) * (floor(k0/2) - 2*floor(k0/4)) + v(tsel) * (floor(k1/2) - 2*floor(k1/4)))
btr2 tr2_s 0 v = v(vdd) * ((1 - v(tsel)) * floor(k0/4) + v(tsel) * floor(k1/4))
rtr0 tr0_s tr0 1k
rtr1 tr1_s tr1 1k
rtr2 tr2_s tr2 1k
ctr0 tr0 0 1f
ctr1 tr1 0 1f
ctr2 tr2 0 1f

xreg vdda vdd 0 vref ibias tr0 tr1 tr2 visl ridge_regulator

* --- island load: core at rest (capacitance estimate) and the clock's charge per edge ---
ccore visl 0 {cload}
* conductance pulses (S): rising edge at 410 ns + k x 400 ns, falling edge 200 ns later
vgr gclkr 0 pulse(0 {gr} 410n 0.5n 0.5n 1.5n 400n)
vgf gclkf 0 pulse(0 {gf} 610n 0.5n 0.5n 1.5n 400n)
bclk visl 0 i = v(visl) * (v(gclkr) + v(gclkf))

.control
set num_threads=1
* conductance amplitude for a charge Q at 1.2 V in a 2 ns pulse: G = Q / (1.2 V x 2 ns)
let grc = 11.8e-12 / (1.2 * 2e-9)
let gfc = 9.3e-12 / (1.2 * 2e-9)
set grv = "$&grc"
set gfv = "$&gfc"
set ok = 1
let pkall = 0
let stall = 0
let lvall = 0
let hvall = 0
foreach case 1 2 3 4 5 6 7 8
  * defaults, then the case
  alterparam ta=1u
  alterparam tb=0
  alterparam tv=0
  alterparam vref0=0.6
  alterparam td=0
  alterparam tdl=1
  alterparam vdd0=1
  alterparam ttrim=1
  alterparam k0=7
  alterparam k1=7
  alterparam gr=0
  alterparam gf=0
  set te = 11u
  set tstop = 130u
  if $case = 2
    alterparam tb=30u
    set te = 31u
  end
  if $case = 3
    alterparam vref0=0
    alterparam tv=30u
    set te = 31u
    set tstop = 200u
  end
  if $case = 4
    alterparam vdd0=0
    alterparam td=30u
    set te = 32u
  end
  if $case = 5
    alterparam tdl=30u
    set te = 30u
  end
  if $case = 6
    alterparam k0=0
    alterparam ttrim=30u
    alterparam gr=$grv
    alterparam gf=$gfv
    set te = 30u
  end
  if $case = 7
    alterparam k1=0
    alterparam ttrim=30u
    alterparam gr=$grv
    alterparam gf=$gfv
    set te = 30u
  end
  if $case = 8
    alterparam k1=0
    alterparam ttrim=30u
    set te = 30u
  end
  reset
  tran 400n $tstop 0 10n
  * peak and terminal voltages on the full time grid
  let pk = vecmax(v(visl))
  let lvc = vecmax(v(vdd))
  let lvc = (lvc + pk + abs(lvc - pk)) / 2
  let hvc = vecmax(v(vdda))
  let hvd = vecmax(v(vdda) - v(visl))
  let hvc = (hvc + hvd + abs(hvc - hvd)) / 2
  let hvd = vecmax(v(xreg.t0))
  let hvc = (hvc + hvd + abs(hvc - hvd)) / 2
  let hvd = vecmax(v(xreg.xota.dis))
  let hvc = (hvc + hvd + abs(hvc - hvd)) / 2
  let const.pkall = (const.pkall + pk + abs(const.pkall - pk)) / 2
  let const.lvall = (const.lvall + lvc + abs(const.lvall - lvc)) / 2
  let const.hvall = (const.hvall + hvc + abs(const.hvall - hvc)) / 2
  echo case $case: peak $&pk V, lv $&lvc V, hv $&hvc V
  * settling on the 400 ns grid
  linearize v(visl)
  let vv = v(visl)
  let n = length(vv)
  let vf = mean(vv[n-5,n-1])
  let bad = abs(vv - vf) gt 0.02*vf
  let idx = vector(n)
  let last = vecmax(bad*idx)
  let tlast = time[last+1]
  let st = (tlast - $te) * 1e6
  let st = (st + abs(st)) / 2
  * settled only if the last 10 us are inside the band
  let tail = (n - 1) - last
  echo case $case: final $&vf V, settle $&st us
  if tail < 25
    echo case $case did not settle within the run: settle_us not measured
    set ok = 0
  end
  let const.stall = (const.stall + st + abs(const.stall - st)) / 2
end
echo peak_v = $&const.pkall
if $ok = 1
  echo settle_us = $&const.stall
end
echo lv_max_v = $&const.lvall
echo hv_max_v = $&const.hvall
.endc
.end
