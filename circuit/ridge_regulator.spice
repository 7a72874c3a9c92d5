* ridge_regulator: the island supply VISL = 0.95 V + k x 35.7 mV (k = TRIM[2:0]) from VDDA.
* (Ridge architecture: block diagram; Design decisions: Loop, Rejection, Start-up and mode changes,
* Device voltages, Trim switches; Amendments after the first cut: Island accuracy.)
*   VREF -> rhigh/cap_cmim low-pass (13 us) -> ridge_ota (+); divider tap -> ridge_ota (-)
*   ridge_ota -> hv NMOS Gm with rhigh source resistor -> hv PMOS diode -> hv PMOS pass x40 -> VISL
* The island capacitance (cap_cmim here, plus the banks' MOS decoupling) is the dominant pole.
* The pass gate hangs on a diode to VDDA, so VDDA moves its source and gate together (rejection).
* Only hv devices touch VDDA; the lv devices of ridge_hvshift see VDD only (review F6).
* Island accuracy (R1): the loop's unity-gain frequency at the heavy end is 3.2x the first cut's at
* tt and 1.6x at ff (K 20 -> 40, Rs 100 -> 33 kOhm, a faster OTA), and the OTA's output rests in the
* middle of the Gm gate's range (ridge_ota), so the island stays within half a code step from 0 to
* 40 uA of load.
* Quiescent from VDDA besides the island current: bias 2 uA, OTA tail 8 uA, OTA replica 0.5 uA,
* Gm branch I_isl/40, shifter detectors 0.7-1.5 uA for the three; the divider's 2.4-3.0 uA is part of
* the island current.
*
* Ports: VDDA VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 VISL
.subckt ridge_regulator VDDA VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 VISL
* --- reference low-pass (review F9): 2 MOhm x 6.5 pF = 13 us typical, 8.8-17.9 us over bcs/wcs; the
* product of rhigh and cap_cmim spreads 2:1 over their corners, so 10-20 us cannot hold at both ends:
* the low end keeps the 2% settling after a late reference (3.9 tau) at 70 us at wcs, under 100 us
xrf  VREF vrf  VSS rhigh w=0.5u l=617.5u m=1          ; 2.0 MOhm (3.238 kOhm/um at 0.5 um)
xcf  vrf  VSS  cap_cmim w=65.8u l=65.8u m=1           ; 6.5 pF
* --- error amplifier: reference on (+), divider tap on (-); the bias diode sits on the IBIAS pin
xota vrf fb gmg IBIAS VDDA VSS ridge_ota
* --- divider and trim mux
xdiv VISL fb t0 t0b t1 t1b t2 t2b VSS ridge_divider
* --- trim bits to VDDA level; each reads 0 while VDD is absent
xs0  TRIM0 t0 t0b VDD VDDA VSS ridge_hvshift
xs1  TRIM1 t1 t1b VDD VDDA VSS ridge_hvshift
xs2  TRIM2 t2 t2b VDD VDDA VSS ridge_hvshift
* --- transconductor
xgm  pg   gmg  gs   VSS  sg13_hv_nmos w=2u l=0.5u ng=1 m=1   ; W/L 4, weak inversion up to 1.8 uA (70 uA of island): 1.3 fF/uS of gate for a high OTA pole; ridge_ota's replica copies it
xrs  gs   VSS  VSS rhigh w=0.5u l=10u m=1                  ; Rs 33 kOhm: caps the Gm near 1/(Rs + 1/gm) at heavy load (UGB spread, ss pole ratio); I x Rs = 0.03 V at 40 uA of island (F10)
* --- mirror x40 onto the pass device
xpdi pg   pg   VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1  ; mirror diode, one unit; short so the pg node (41 gates) keeps its pole >= 5x UGB
xpas VISL pg   VDDA VDDA sg13_hv_pmos w=80u l=0.5u ng=40 m=1 ; pass device, 40 units (K = 40): 1 uA of Gm branch at 40 uA of island, half the first cut's
* --- island capacitance (review F13: >= 150 pF in all, with the banks' MOS decoupling)
xcl  VISL VSS  cap_cmim w=100u l=100u m=14                ; 14 x 15 pF = 210 pF typical, 189 pF at bcs (m = 11 drooped 36.6 mV at ff, code 7, R13); lies over the regulator and array
.ends ridge_regulator
