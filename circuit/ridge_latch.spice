* ridge_latch: NAND SR latch, the entropy source of Ridge.
* Ports: SN RN Q QB VISL VSS.  Q = NAND(SN, QB), QB = NAND(RN, Q).
* Clock low on SN and RN: reset, Q = QB = VISL. Clock high: the two NANDs become a cross-coupled
* inverter pair released from its metastable point; mismatch, skew and noise decide the state.
* The two NANDs are mirror images; SN and RN are separate pins so that a bench can apply skew (F2).
* Sizing (F12; latch_m bench, gm/ID tables): at ss, -20 C and an island of 0.92 V (code 0 less the
* edge droop) both cross devices sit in weak inversion at the metastable point, where the current,
* and so gm/C, is set by VISL - Vtn - |Vtp|, not by width. The lv NMOS has a strong reverse short
* channel effect: at L = 0.4 um its threshold is ~0.1 V lower than at 0.13 um (ss, -20 C: 15x the
* current at VGS = 0.45 V), which took tau from ~500 ps (all minimum L) to ~140 ps.
* Unit (mx = 1): cross NMOS 0.3/0.4 um, cross PMOS 0.45/0.13 um; clock NMOS 0.6/0.13 um a unit of mc.
* Review R10 (tau bench, one bank, extracted, ss, -20 C, island 0.95 V less the edge's droop):
* mx = mc = 4 gave 171 ps; mx = mc = 8 141.7 ps; mx = 8 with mc = 4 140.9 ps, with 2.6 mV less droop
* (the clock charge of mc = 8) and 18% less array area: mx = 8, mc = 4 chosen. Width buys gm/C only
* while the fixed node capacitance (taps, wires, clock PMOS) is a large share: m = 12 gained 6% more
* than m = 8 on a fixed island (schematic, 0.94 V), most of which its charge's droop would take back
* (estimate). Clock PMOS minimum at every mx.
.subckt ridge_latch SN RN Q QB VISL VSS mx=8 mc=4
* --- NAND A: output Q, inputs SN (clock) and QB (cross)
XMPCA Q SN VISL VISL sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1          ; clock PMOS minimum: only resets Q (200 ns), least node C
XMPXA Q QB VISL VISL sg13_lv_pmos w={mx*0.45u} l=0.13u ng=1 m=1     ; cross PMOS, min L (longer L buys no gm/C here): regeneration gm
XMNXA Q QB na VSS sg13_lv_nmos w={mx*0.3u} l=0.4u ng=1 m=1          ; cross NMOS, L = 0.4 um for the lower threshold (RSCE): regeneration gm
XMNCA na SN VSS VSS sg13_lv_nmos w={mc*0.6u} l=0.13u ng=1 m=1       ; clock NMOS (tail) as wide as the cross NMOS: 2x (4.8 um) was 0.6% slower in the bank, for 2x the clock charge
* --- NAND B: output QB, inputs RN (clock) and Q (cross); mirror of NAND A
XMPCB QB RN VISL VISL sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1         ; mirror of XMPCA
XMPXB QB Q VISL VISL sg13_lv_pmos w={mx*0.45u} l=0.13u ng=1 m=1     ; mirror of XMPXA
XMNXB QB Q nb VSS sg13_lv_nmos w={mx*0.3u} l=0.4u ng=1 m=1          ; mirror of XMNXA
XMNCB nb RN VSS VSS sg13_lv_nmos w={mc*0.6u} l=0.13u ng=1 m=1       ; mirror of XMNCA
.ends ridge_latch
