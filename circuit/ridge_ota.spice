* ridge_ota: error amplifier of the island regulator.
* Five-transistor OTA with cascodes, PMOS input pair, all sg13_hv (it lives on the 3.0-3.6 V rail).
* Tail 8 uA, a 4:1 copy of the diode-connected PMOS at PB, out of which the 2 uA bias is drawn.
* OUT follows INP and falls when INN rises: INP takes the reference, INN the divider tap.
* Gain (Ridge architecture, Design decisions: Loop; review F14, R2): the input pair and the mirror
* are sized for matching (20 um^2 each), so their length no longer sets the gain; an explicit rhigh
* load RL from OUT to a replica of the regulator's Gm stage sets it instead: A = gm(pair) x (RL + the
* replica's impedance), 18-27 dB over tt/ss/ff at the loop's operating points. At zero input the
* output rests at the replica's voltage, the middle of the Gm gate's range over the island's load,
* so the finite gain spends its error evenly on both sides of the code (island accuracy, R1).
* PMOS cascodes with their gates on VSS keep the pair's drain capacitance and its Miller charge off
* OUT and off the divider tap: the OUT pole stays >= 5x the loop's unity-gain frequency.
* The input pair's bulk sits on VDDA: the body effect raises its |Vt|, so the tail node sits near
* 1.9 V and the output keeps its headroom above the Gm gate (review F10).
* A bias detector pulls OUT to VSS while no bias current flows, so the Gm device and the pass device
* stay off until the bias is present (review F9). It draws no static current in either state.
*
* Ports: INP INN OUT PB VDDA VSS
.subckt ridge_ota INP INN OUT PB VDDA VSS
* --- bias and tail
xpb  PB   PB  VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 m=1      ; bias diode, 2 uA from the pin; long so its Vsg matches the tail's at another Vsd
xpt  tail PB  VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 m=1      ; tail, 4:1 copy of the diode: 8 uA, the pair's gm for an OUT pole >= 5x UGB (F14)
* --- input pair, cascodes and mirror load
xp1  c1   INP tail VDDA sg13_hv_pmos w=28u l=0.7u ng=4 m=1   ; 19.6 um^2 for matching (R2: 4.5 mV um / sqrt(19.6) = 1 mV); W/L 40 keeps 4 uA near weak inversion (most gm per uA); 0.7 um, not 0.5, raises the tail for the headroom (F10)
xp2  c2   INN tail VDDA sg13_hv_pmos w=28u l=0.7u ng=4 m=1   ; as xp1 (a matched pair); four fingers share drains, less drain capacitance
xc1  d1   VSS  c1  VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1    ; cascode, gate on VSS: source near 1.1 V, the pair keeps > 0.5 V of Vsd; small, adds little to d1
xc2  OUT  VSS  c2  VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1    ; as xc1; hides xp2's drain and its gate-drain (Miller) capacitance from OUT and from the divider tap
xn3  d1   d1  VSS  VSS  sg13_hv_nmos w=5u l=4u ng=1 m=1      ; mirror diode, 20 um^2 for matching; W/L 1.25 keeps its gm (and its share of the offset) below the pair's
xn4  OUT  d1  VSS  VSS  sg13_hv_nmos w=5u l=4u ng=1 m=1      ; as xn3; its pole (with the zero at twice it) sits well above the OUT pole
* --- explicit load and its reference: a replica of the Gm stage (ridge_regulator xgm/xrs)
xrl  OUT  vx  VSS rhigh w=0.5u l=38u m=1                     ; RL 123 kOhm: with the replica's ~100 kOhm, sets the gain at 18-27 dB (F14); rhigh, not rppd: rppd's 5x area per ohm cost a third of the OUT pole
xpr  vx   PB  VDDA VDDA sg13_hv_pmos w=0.5u l=4u ng=1 m=1    ; 0.5 uA (1:4 copy of the bias) into the replica
xnr  vx   vx  sr   VSS  sg13_hv_nmos w=22u l=0.5u ng=1 m=1   ; replica of the Gm device (same length, 11x wider): vx tracks the Gm gate over process and temperature; width centres the island error over 0-40 uA
xrr  sr   VSS VSS  rhigh w=0.5u l=10u m=1                    ; replica of Rs (33 kOhm), so vx also tracks the Gm device's source drop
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
