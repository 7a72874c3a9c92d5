* ridge_regulator: the island supply VISL = 0.95 V + k x 35.7 mV (k = TRIM[2:0]) from VDDA.
* (Ridge architecture: block diagram; Design decisions: Loop, Rejection, Start-up and mode changes,
* Device voltages, Trim switches.)
* VREF -> rhigh/cap_cmim low-pass (15 us) -> ridge_ota (+) ; divider tap -> ridge_ota (-)
* ridge_ota -> hv NMOS Gm with rhigh source resistor -> hv PMOS diode -> hv PMOS pass x20 -> VISL.
* The island capacitance (cap_cmim here, plus the banks' MOS decoupling) is the dominant pole.
* The pass gate hangs on a diode to VDDA, so VDDA moves source and gate together (rejection).
* Only hv devices touch VDDA; the lv devices of ridge_hvshift see VDD only (review F6).
*
* Ports: VDDA VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 VISL
.subckt ridge_regulator VDDA VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 VISL
* --- reference low-pass (review F9): 2 MOhm x 7.5 pF = 15 us typical (10.1-20.6 us over bcs/wcs) ---
xrf  VREF vrf  VSS rhigh w=0.5u l=617.5u m=1
xcf  vrf  VSS  cap_cmim w=70.7u l=70.7u m=1
* --- error amplifier: reference on (+), divider tap on (-); bias diode on the IBIAS pin ---
xota vrf fb gmg IBIAS VDDA VSS ridge_ota
* --- divider and trim mux ---
xdiv VISL fb t0 t0b t1 t1b t2 t2b VSS ridge_divider
* --- trim bits to VDDA level; each reads 0 while VDD is absent ---
xs0  TRIM0 t0 t0b VDD VDDA VSS ridge_hvshift
xs1  TRIM1 t1 t1b VDD VDDA VSS ridge_hvshift
xs2  TRIM2 t2 t2b VDD VDDA VSS ridge_hvshift
* --- transconductor ---
* Gm: W/L 4, moderate inversion at the 2 uA of a 40 uA island (K = 20); small gate area keeps the
* OTA output pole high, and Rs bootstraps most of its Cgs
xgm  pg   gmg  gs   VSS  sg13_hv_nmos w=4u l=1u ng=1 m=1
* Rs = 100 kOhm: I x Rs = 0.2 V at 40 uA of island (review F10); above that it caps the Gm at about
* 1/Rs, so the unity-gain frequency stops rising with load while the mirror pole keeps rising
xrs  gs   VSS  VSS rhigh w=0.5u l=30.78u m=1
* --- mirror x20 onto the pass device ---
* diode: one unit (2u/1u); 1 um length for output resistance of the pass device (rejection)
xpdi pg   pg   VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 m=1
* pass: 20 units (K = 20): 2 uA of Gm branch at 40 uA of island, 3.75 uA at the 75 uA test load
xpas VISL pg   VDDA VDDA sg13_hv_pmos w=40u l=1u ng=20 m=1
* --- island capacitance: 11 x 100 um x 100 um cap_cmim = 165 pF typical, 148 pF at bcs, before the
* banks' MOS decoupling (review F13: >= 150 pF in all); it lies over the regulator and array ---
xcl  VISL VSS  cap_cmim w=100u l=100u m=11
.ends ridge_regulator
