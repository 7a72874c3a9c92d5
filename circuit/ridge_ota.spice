* ridge_ota: error amplifier of the island regulator.
* Five-transistor OTA, PMOS input pair, all sg13_hv (it lives on the 3.0-3.6 V analog rail).
* Tail 2 uA, mirrored 1:1 from the diode-connected PMOS at PB, out of which the bias current is drawn.
* OUT follows INP and falls when INN rises: INP takes the reference, INN the divider tap.
* Gain is held to 22-27 dB (Ridge architecture, Design decisions: Loop; review F14): output devices at
* minimum length, input pair narrow so it runs near moderate inversion; gm/gds then stays within
* 24-25.5 dB over tt/ss/ff and -20/85 C (measured on this kit, output held at 0.85 V).
* The input pair's bulk sits on VDDA: the body effect raises its |Vt| by about 0.5 V, so the tail node
* sits near 1.85 V and the output can rise far above the Gm gate it drives (review F10).
* A bias detector pulls OUT to VSS while no bias current flows, so the Gm device and the pass device
* stay off until the bias is present (review F9). It draws no static current either way.
*
* Ports: INP INN OUT PB VDDA VSS
.subckt ridge_ota INP INN OUT PB VDDA VSS
* --- bias and tail ---
* diode: 2 uA from the pin; long channel so its Vsg matches the tail's at a different Vsd
xpb  PB   PB  VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1
* tail: 1:1 copy of the diode, 2 uA (power budget: tail 2 uA)
xpt  tail PB  VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1
* --- input pair ---
* W/L 2.2 at 1 uA each: near moderate inversion, |Vgs| high enough to leave output headroom;
* minimum length sets the gain near 24.5 dB together with the load
xp1  d1   INP tail VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xp2  OUT  INN tail VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* --- mirror load ---
* minimum length: output conductance for the 22-27 dB gain; small area keeps the mirror pole high
xn3  d1   d1  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xn4  OUT  d1  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* --- bias detector and Gm-gate pull-down (F9) ---
* xpd copies the bias 4:1 (up to 8 uA) into node en; it only conducts until en reaches VDDA
xpd  en   PB  VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 m=1
* xnl: off-state leakage pull-down, sets en low when the rail arrives without bias
xnl  en   VSS VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* xnf: latches en low while dis is high; long and narrow (0.8-2 uA over corners) so that xpd (7.7 uA
* with the bias present) overrides it, while the few tens of nA that xpd passes during a rail ramp
* without bias (the diode's gate lags the rail) cannot
xnf  en   dis nf1  VSS  sg13_hv_nmos w=0.35u l=40u ng=1 m=1
xnf2 nf1  dis VSS  VSS  sg13_hv_nmos w=0.35u l=40u ng=1 m=1
* power-on: dis rides up with the rail through xcpo while xcen holds en down against the junction and
* overlap capacitance of xpd (about 15 fF to the rail), so the detector starts in the no-bias state
xcpo VDDA dis cap_cmim w=12u l=12u m=1
xcen en   VSS cap_cmim w=12u l=12u m=1
* inverter en -> dis, minimum devices (only gates to drive)
xpi  dis  en  VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
xni  dis  en  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
* pull-down of OUT (the Gm gate) while dis is high; small, off in normal operation (adds < 2 fF)
xnpd OUT  dis VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends ridge_ota
