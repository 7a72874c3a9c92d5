* ridge_hvshift: static level shifter for one trim bit, core rail (VDD) -> analog rail (VDDA).
* Cross-coupled sg13_hv PMOS pair pulled down by sg13_hv NMOS driven by A and its complement.
* Y follows A at VDDA level, YB is its complement; both drive trim-mux gates in ridge_divider.
* Flip margin (review F8): the pull-downs see only VDD (1.08 V at worst) against pull-ups that see the
* whole of VDDA (3.6 V at worst). The PMOS are current-limited by length (about 2.5 uA at sf, -20 C,
* 3.6 V) while each NMOS sinks about 10x that at 1.08 V, ss/sf, -20 C: well over the 2x asked.
* Defined state while VDD is absent: a detector on VDD turns on a pull-down of Y, so the bit reads 0
* (Y low, YB high) and one divider tap is always selected, whatever the order of the rails.
* The detector draws 0.1-0.4 uA from VDDA while VDD is present, nothing else is static.
*
* Ports: A Y YB VDD VDDA VSS
.subckt ridge_hvshift A Y YB VDD VDDA VSS
* --- complement of A on the core rail (lv, sees at most VDD) ---
* minimum inverter: it drives one hv gate
xpa  AB  A   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xna  AB  A   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* --- pull-downs, gates at core level ---
* W/L 4.4 at Vgs = VDD: strong against the length-limited pull-ups (F8)
xn1  YB  A   VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xn2  Y   AB  VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* --- cross-coupled pull-ups, current-limited by length ---
xp1  YB  Y   VDDA VDDA sg13_hv_pmos w=0.35u l=8u ng=1 m=1
xp2  Y   YB  VDDA VDDA sg13_hv_pmos w=0.35u l=8u ng=1 m=1
* --- core-rail detector and default state ---
* xpd: weak pull-up of det, gate on VDD: 0.1-0.4 uA while VDD is up, strongly on while it is absent
xpd  det VDD VDDA VDDA sg13_hv_pmos w=0.35u l=40u ng=1 m=1
* xnd: pulls det low as soon as VDD passes about 0.6 V, many times stronger than xpd
xnd  det VDD VSS  VSS  sg13_hv_nmos w=1u l=1u ng=1 m=1
* xny: holds Y low while det is high (VDD absent); wins against the length-limited xp2
xny  Y   det VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends ridge_hvshift
