* ridge_ota: error amplifier of the island regulator.
* Five-transistor OTA, PMOS input pair, all sg13_hv (it lives on the 3.0-3.6 V analog rail).
* Tail 2 uA, mirrored 1:1 from the diode-connected PMOS at PB, out of which the bias current is drawn.
* OUT follows INP and falls when INN rises: INP takes the reference, INN the divider tap.
* Gain is held to 22-27 dB (Ridge architecture, Design decisions: Loop; review F14): the output
* devices are at minimum length and the input pair narrow; gm/gds then stays within 24-25.5 dB over
* tt/ss/ff and -20/85 C (output held at 0.85 V, no load).
* The input pair's bulk sits on VDDA: the body effect raises its |Vt|, so the tail node sits near
* 1.85 V and the output can rise far above the Gm gate it drives (review F10).
* A bias detector pulls OUT to VSS while no bias current flows, so the Gm device and the pass device
* stay off until the bias is present (review F9). It draws no static current in either state.
*
* Ports: INP INN OUT PB VDDA VSS
.subckt ridge_ota INP INN OUT PB VDDA VSS
* --- bias and tail
xpb  PB   PB  VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1      ; bias diode, 2 uA from the pin; long so its Vsg matches the tail's at another Vsd
xpt  tail PB  VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1      ; tail, 1:1 copy of the diode: 2 uA (power budget)
* --- input pair and mirror load
xp1  d1   INP tail VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1   ; W/L 2.2 at 1 uA, near moderate inversion; minimum L sets the 22-27 dB gain
xp2  OUT  INN tail VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1   ; as xp1 (a matched pair)
xn3  d1   d1  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1   ; mirror diode: minimum L for the output conductance, small area for a high mirror pole
xn4  OUT  d1  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1   ; as xn3
* --- bias detector and Gm-gate pull-down (F9)
xpd  en   PB  VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 m=1      ; 4x copy of the bias (7.7 uA) into en; no current once en reaches VDDA
xnl  en   VSS VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1   ; off-state leakage pull-down: en rests low without bias
xnf  en   dis nf1  VSS  sg13_hv_nmos w=0.35u l=40u ng=1 m=1  ; latch pull-down while dis is high: 0.8-2 uA over corners, well under xpd, well over a ramp's few tens of nA
xnf2 nf1  dis VSS  VSS  sg13_hv_nmos w=0.35u l=40u ng=1 m=1  ; second half of the long xnf stack
xpi  dis  en  VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1  ; inverter en -> dis, small: drives three gates
xni  dis  en  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1  ; inverter en -> dis
xcpo VDDA dis cap_cmim w=12u l=12u m=1                       ; 0.22 pF: dis rides up with a rail ramp, so the detector starts in the no-bias state
xcen en   VSS cap_cmim w=12u l=12u m=1                       ; 0.22 pF: holds en down against xpd's junction and overlap capacitance to the rail (estimated ~15 fF)
xnpd OUT  dis VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; Gm-gate pull-down while the bias is absent; small, adds < 2 fF to OUT
.ends ridge_ota
