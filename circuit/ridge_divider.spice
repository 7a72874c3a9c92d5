* ridge_divider: feedback divider of the island regulator with its 8:1 trim mux.
* rhigh string from VISL to VSS, 800 kOhm in all: 1.5 uA at 1.2 V. The string current is also the
* island bleed that pulls VISL down after a trim step 7 -> 0 with the clock stopped (Ridge
* architecture, Design decisions: Start-up and mode changes): tau = 800 kOhm x island capacitance.
* Tap k sits at 0.6 V when VISL = 0.95 V + k x 35.7 mV: R_below(k) = 800k x 0.6 / VISL(k).
* Segment lengths: rhigh w = 0.5 um gives 3.238 kOhm/um plus 320 Ohm of contacts per segment (as
* simulated on this kit); one width for all keeps the ratios independent of the sheet corner.
* The mux is a binary tree of sg13_hv NMOS switches whose gates swing to VDDA, so each is well on at a
* 0.6 V tap (Ridge architecture, Design decisions: Trim switches). They carry no DC current.
* The top segment is bypassed by a cap_cmim so that the divider stays flat past the loop's unity-gain
* frequency: the tap pole (about 0.19 MOhm into the mux and the OTA gate) is cancelled (review F5).
*
* Ports: VISL FB T0 T0B T1 T1B T2 T2B VSS
.subckt ridge_divider VISL FB T0 T0B T1 T1B T2 T2B VSS
* --- string, top to bottom
xrt  VISL tp0  VSS rhigh w=0.5u l=90.92u m=1   ; VISL -> tap 0, 294.7 kOhm
xr0  tp0  tp1  VSS rhigh w=0.5u l=5.55u m=1    ; 18.3 kOhm: one code step (35.7 mV at VISL)
xr1  tp1  tp2  VSS rhigh w=0.5u l=5.16u m=1    ; 17.0 kOhm, one step
xr2  tp2  tp3  VSS rhigh w=0.5u l=4.80u m=1    ; 15.9 kOhm, one step
xr3  tp3  tp4  VSS rhigh w=0.5u l=4.48u m=1    ; 14.8 kOhm, one step
xr4  tp4  tp5  VSS rhigh w=0.5u l=4.19u m=1    ; 13.9 kOhm, one step
xr5  tp5  tp6  VSS rhigh w=0.5u l=3.93u m=1    ; 13.0 kOhm, one step
xr6  tp6  tp7  VSS rhigh w=0.5u l=3.69u m=1    ; 12.3 kOhm, one step
xrb  tp7  VSS  VSS rhigh w=0.5u l=123.44u m=1  ; tap 7 -> VSS, 400.0 kOhm
xcff VISL tp0  cap_cmim w=11.5u l=11.5u m=1    ; 0.2 pF feed-forward: 295k x 0.2p = 59 ns, a zero at the tap pole (F5)
* --- mux, level 0 (T0 selects the odd taps)
xm0  tp0  T0B  m01  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1   ; minimum switch: a few kOhm on at Vgs > 2.4 V against 0.19 MOhm of tap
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
