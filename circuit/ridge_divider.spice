* ridge_divider: feedback divider of the island regulator with its 8:1 trim mux.
* rhigh string from VISL to VSS, 400 kOhm in all (each segment two 800 kOhm-string devices in
* parallel, m = 2): 3.0 uA at 1.2 V. The string current is also the island bleed that pulls VISL down
* after a trim step 7 -> 0 with the clock stopped (Ridge architecture, Design decisions: Start-up and
* mode changes): tau = 400 kOhm x island capacitance. At 800 kOhm (1.5 uA) the island's decoupling
* could not grow past about 264 pF without leaving that step unsettled at 100 us at ss (design notes:
* droop over its budget at code 7); m = 2 also halves the tap's resistance and the segments' mismatch
* by sqrt(2).
* Tap k sits at 0.6 V when VISL = 0.95 V + k x 35.7 mV: R_below(k) = R_total x 0.6 / VISL(k).
* Segment lengths (the figures beside them are one device's; the pair is half): rhigh w = 0.5 um
* gives 3.238 kOhm/um plus 320 Ohm of contacts per segment (as simulated on this kit); one width for all keeps the ratios independent of the sheet corner.
* The mux is a binary tree of sg13_hv NMOS switches whose gates swing to VDDA, so each is well on at a
* 0.6 V tap (Ridge architecture, Design decisions: Trim switches). They carry no DC current.
* The top segment is bypassed by a cap_cmim against the tap pole (about 0.1 MOhm into the mux and the
* OTA gate; 13-30 MHz without the cap, up to 9.7 deg of lag at the loop's UGB at ss, review F5): its
* zero (2.7 MHz) sits below that pole, so the tap leads 2.9-7.8 deg at the UGB (benches/xcheck.sp).
*
* Ports: VISL FB T0 T0B T1 T1B T2 T2B VSS
.subckt ridge_divider VISL FB T0 T0B T1 T1B T2 T2B VSS
* --- string, top to bottom
xrt  VISL tp0  VSS rhigh w=0.5u l=91.83u m=2   ; VISL -> tap 0, 297.6 kOhm: 0.91 um over the ideal 90.92 um, +3.5 mV at code 0 and +4.4 mV at code 7, to centre the island's error over 0-40 uA of load (design notes: island error over its limit at the fast, hot, low-VDDA crossing)
xr0  tp0  tp1  VSS rhigh w=0.5u l=5.55u m=2    ; 18.3 kOhm: one code step (35.7 mV at VISL)
xr1  tp1  tp2  VSS rhigh w=0.5u l=5.16u m=2    ; 17.0 kOhm, one step
xr2  tp2  tp3  VSS rhigh w=0.5u l=4.80u m=2    ; 15.9 kOhm, one step
xr3  tp3  tp4  VSS rhigh w=0.5u l=4.48u m=2    ; 14.8 kOhm, one step
xr4  tp4  tp5  VSS rhigh w=0.5u l=4.19u m=2    ; 13.9 kOhm, one step
xr5  tp5  tp6  VSS rhigh w=0.5u l=3.93u m=2    ; 13.0 kOhm, one step
xr6  tp6  tp7  VSS rhigh w=0.5u l=3.69u m=2    ; 12.3 kOhm, one step
xrb  tp7  VSS  VSS rhigh w=0.5u l=123.44u m=2  ; tap 7 -> VSS, 400.0 kOhm
xcff VISL tp0  cap_cmim w=11.5u l=11.5u m=2    ; 0.4 pF feed-forward: 147k x 0.4p = 59 ns (2.7 MHz), as the 800 kOhm string's 0.2 pF
* --- mux, level 0 (T0 selects the odd taps)
xm0  tp0  T0B  m01  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; minimum switch: a few kOhm on at Vgs > 2.4 V against about 0.1 MOhm of tap
xm1  tp1  T0   m01  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm2  tp2  T0B  m23  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm3  tp3  T0   m23  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm4  tp4  T0B  m45  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm5  tp5  T0   m45  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm6  tp6  T0B  m67  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm7  tp7  T0   m67  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
* --- level 1 (T1)
xm01 m01  T1B  m03  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm23 m23  T1   m03  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm45 m45  T1B  m47  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm67 m67  T1   m47  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
* --- level 2 (T2)
xm03 m03  T2B  FB   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
xm47 m47  T2   FB   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; as xm0
.ends ridge_divider
