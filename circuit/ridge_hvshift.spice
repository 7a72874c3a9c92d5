* ridge_hvshift: static level shifter for one trim bit, core rail (VDD) -> analog rail (VDDA).
* Cross-coupled sg13_hv PMOS pair pulled down by sg13_hv NMOS driven by A and its complement.
* Y follows A at VDDA level, YB is its complement; both drive trim-mux gates in ridge_divider.
* Flip margin (review F8): the pull-downs see only VDD (1.08 V at worst) against pull-ups that see
* the whole of VDDA (3.6 V at worst), so the pull-ups are current-limited by their length.
* Defined state while VDD is absent: a detector on VDD turns on a pull-down of Y, so the bit reads 0
* (Y low, YB high) and one divider tap is always selected, whatever the order of the rails.
* Static current: the detector's weak pull-up, 0.2-0.5 uA from VDDA while VDD is present.
*
* Ports: A Y YB VDD VDDA VSS
.subckt ridge_hvshift A Y YB VDD VDDA VSS
* --- complement of A on the core rail (lv: sees VDD only)
xpa  AB  A   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; minimum inverter: drives one hv gate
xna  AB  A   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; minimum
* --- pull-downs, gates at core level
xn1  YB  A   VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 m=1      ; W/L 4.4 at Vgs = VDD: many times the length-limited pull-up (F8)
xn2  Y   AB  VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 m=1      ; as xn1
* --- cross-coupled pull-ups, current-limited by length
xp1  YB  Y   VDDA VDDA sg13_hv_pmos w=0.35u l=8u ng=1 m=1      ; W/L 1/23: a few uA at Vsg = 3.6 V, the ratio the pull-downs must beat
xp2  Y   YB  VDDA VDDA sg13_hv_pmos w=0.35u l=8u ng=1 m=1      ; as xp1
* --- core-rail detector and default state
xpd  det VDD VDDA VDDA sg13_hv_pmos w=0.35u l=40u ng=1 m=1     ; weak pull-up, gate on VDD: 0.2-0.5 uA while VDD is up, on while it is absent
xnd  det VDD VSS  VSS  sg13_hv_nmos w=1u l=1u ng=1 m=1         ; pulls det low once VDD passes about 0.6 V; many times xpd
xny  Y   det VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1      ; holds Y low while det is high (VDD absent); beats the length-limited xp2
.ends ridge_hvshift
