* ridge_bank: one bank of Ridge, 16 latch units with their clock buffer, parity tree and observe tree.
* Ports: CK PAR OBS S0 S0B S1 S1B S2 S2B S3 S3B VISL VSS
*   CK: bank clock in. PAR: parity of the 16 latches (Q side). OBS: the selected latch's Q-side T2
*   through the TG tree 16->1 (S3:0 = latch index). S*: select bits and complements, island level.
* Balance (Ridge architecture, Design decisions: Balance; F1, F4): every QX tap drives one level-1 XOR
* input and every BX tap one input of an identical shadow XOR, whose outputs in turn load one input of
* a shadow level-2 XOR, as the real level-1 outputs do. Every QO tap drives one TG of the tree and
* every BO tap an identical dummy TG switched by the same select; dummy TG pairs join as the real ones.
* The clock buffer and the trees on the taps are inner levels (ridge_bank_ckbuf, ridge_bank_trees),
* defined first in this file, so that a bench can build a bank with split clocks from the same parts.
*
* ridge_bank_ckbuf: the bank clock buffer, also an inner level of ridge_bank so that the benches
* that split one latch's clocks (tau, balance) drive the other latches through the same buffer.
* Ports: CK CKL VISL VSS. One net CKL drives SN and RN of all 16 latches.
.subckt ridge_bank_ckbuf CK CKL VISL VSS
XMNB1 ckn CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1       ; first stage: ~6 fF on the top tree, fan-out ~4
XMPB1 ckn CK VISL VISL sg13_lv_pmos w=3u l=0.13u ng=1 m=1       ; 2x NMOS, even edges
XMNB2 CKL ckn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1        ; ~150 fF of latch clock inputs + spine: fastest edge that costs no more than ~10% of the clock charge
XMPB2 CKL ckn VISL VISL sg13_lv_pmos w=12u l=0.13u ng=1 m=1     ; 2x NMOS: rising (evaluate) edge as sharp as the falling
Cwck CKL VSS 15f   ; estimated wire load: clock spine along 16 units, ~80 um Metal2
.ends ridge_bank_ckbuf

* ridge_bank_trees: the bank's parity tree, shadow XORs, observe tree and dummy TGs on the 64 taps.
* Ports: QX0..QX15 QO0..QO15 BX0..BX15 BO0..BO15 PAR OBS S0 S0B S1 S1B S2 S2B S3 S3B VISL VSS
.subckt ridge_bank_trees QX0 QX1 QX2 QX3 QX4 QX5 QX6 QX7 QX8 QX9 QX10 QX11 QX12 QX13 QX14 QX15
+ QO0 QO1 QO2 QO3 QO4 QO5 QO6 QO7 QO8 QO9 QO10 QO11 QO12 QO13 QO14 QO15
+ BX0 BX1 BX2 BX3 BX4 BX5 BX6 BX7 BX8 BX9 BX10 BX11 BX12 BX13 BX14 BX15
+ BO0 BO1 BO2 BO3 BO4 BO5 BO6 BO7 BO8 BO9 BO10 BO11 BO12 BO13 BO14 BO15
+ PAR OBS S0 S0B S1 S1B S2 S2B S3 S3B VISL VSS
* --- parity tree 16 -> 1 on the QX taps (15 XOR)
xp1_0 QX0 QX1 p1_0 VISL VSS ridge_xor2
xp1_1 QX2 QX3 p1_1 VISL VSS ridge_xor2
xp1_2 QX4 QX5 p1_2 VISL VSS ridge_xor2
xp1_3 QX6 QX7 p1_3 VISL VSS ridge_xor2
xp1_4 QX8 QX9 p1_4 VISL VSS ridge_xor2
xp1_5 QX10 QX11 p1_5 VISL VSS ridge_xor2
xp1_6 QX12 QX13 p1_6 VISL VSS ridge_xor2
xp1_7 QX14 QX15 p1_7 VISL VSS ridge_xor2
xp2_0 p1_0 p1_1 p2_0 VISL VSS ridge_xor2
xp2_1 p1_2 p1_3 p2_1 VISL VSS ridge_xor2
xp2_2 p1_4 p1_5 p2_2 VISL VSS ridge_xor2
xp2_3 p1_6 p1_7 p2_3 VISL VSS ridge_xor2
xp3_0 p2_0 p2_1 p3_0 VISL VSS ridge_xor2
xp3_1 p2_2 p2_3 p3_1 VISL VSS ridge_xor2
xp4_0 p3_0 p3_1 PAR VISL VSS ridge_xor2
* --- shadow XORs on the BX taps: the same load as level 1, outputs loaded as level 2 (F4)
xs1_0 BX0 BX1 s1_0 VISL VSS ridge_xor2
xs1_1 BX2 BX3 s1_1 VISL VSS ridge_xor2
xs1_2 BX4 BX5 s1_2 VISL VSS ridge_xor2
xs1_3 BX6 BX7 s1_3 VISL VSS ridge_xor2
xs1_4 BX8 BX9 s1_4 VISL VSS ridge_xor2
xs1_5 BX10 BX11 s1_5 VISL VSS ridge_xor2
xs1_6 BX12 BX13 s1_6 VISL VSS ridge_xor2
xs1_7 BX14 BX15 s1_7 VISL VSS ridge_xor2
xs2_0 s1_0 s1_1 s2_0 VISL VSS ridge_xor2
xs2_1 s1_2 s1_3 s2_1 VISL VSS ridge_xor2
xs2_2 s1_4 s1_5 s2_2 VISL VSS ridge_xor2
xs2_3 s1_6 s1_7 s2_3 VISL VSS ridge_xor2
* --- observe tree 16 -> 1 on the QO taps; even branch on when the bit is 0, odd when it is 1
xt1_0 QO0 t1_0 S0B S0 VISL VSS ridge_tgate
xt1_1 QO1 t1_0 S0 S0B VISL VSS ridge_tgate
xt1_2 QO2 t1_1 S0B S0 VISL VSS ridge_tgate
xt1_3 QO3 t1_1 S0 S0B VISL VSS ridge_tgate
xt1_4 QO4 t1_2 S0B S0 VISL VSS ridge_tgate
xt1_5 QO5 t1_2 S0 S0B VISL VSS ridge_tgate
xt1_6 QO6 t1_3 S0B S0 VISL VSS ridge_tgate
xt1_7 QO7 t1_3 S0 S0B VISL VSS ridge_tgate
xt1_8 QO8 t1_4 S0B S0 VISL VSS ridge_tgate
xt1_9 QO9 t1_4 S0 S0B VISL VSS ridge_tgate
xt1_10 QO10 t1_5 S0B S0 VISL VSS ridge_tgate
xt1_11 QO11 t1_5 S0 S0B VISL VSS ridge_tgate
xt1_12 QO12 t1_6 S0B S0 VISL VSS ridge_tgate
xt1_13 QO13 t1_6 S0 S0B VISL VSS ridge_tgate
xt1_14 QO14 t1_7 S0B S0 VISL VSS ridge_tgate
xt1_15 QO15 t1_7 S0 S0B VISL VSS ridge_tgate
xt2_0 t1_0 t2_0 S1B S1 VISL VSS ridge_tgate
xt2_1 t1_1 t2_0 S1 S1B VISL VSS ridge_tgate
xt2_2 t1_2 t2_1 S1B S1 VISL VSS ridge_tgate
xt2_3 t1_3 t2_1 S1 S1B VISL VSS ridge_tgate
xt2_4 t1_4 t2_2 S1B S1 VISL VSS ridge_tgate
xt2_5 t1_5 t2_2 S1 S1B VISL VSS ridge_tgate
xt2_6 t1_6 t2_3 S1B S1 VISL VSS ridge_tgate
xt2_7 t1_7 t2_3 S1 S1B VISL VSS ridge_tgate
xt3_0 t2_0 t3_0 S2B S2 VISL VSS ridge_tgate
xt3_1 t2_1 t3_0 S2 S2B VISL VSS ridge_tgate
xt3_2 t2_2 t3_1 S2B S2 VISL VSS ridge_tgate
xt3_3 t2_3 t3_1 S2 S2B VISL VSS ridge_tgate
xt4_0 t3_0 OBS S3B S3 VISL VSS ridge_tgate
xt4_1 t3_1 OBS S3 S3B VISL VSS ridge_tgate
* --- dummy TGs on the BO taps, switched as their QO partners (F1)
xd1_0 BO0 d1_0 S0B S0 VISL VSS ridge_tgate
xd1_1 BO1 d1_0 S0 S0B VISL VSS ridge_tgate
xd1_2 BO2 d1_1 S0B S0 VISL VSS ridge_tgate
xd1_3 BO3 d1_1 S0 S0B VISL VSS ridge_tgate
xd1_4 BO4 d1_2 S0B S0 VISL VSS ridge_tgate
xd1_5 BO5 d1_2 S0 S0B VISL VSS ridge_tgate
xd1_6 BO6 d1_3 S0B S0 VISL VSS ridge_tgate
xd1_7 BO7 d1_3 S0 S0B VISL VSS ridge_tgate
xd1_8 BO8 d1_4 S0B S0 VISL VSS ridge_tgate
xd1_9 BO9 d1_4 S0 S0B VISL VSS ridge_tgate
xd1_10 BO10 d1_5 S0B S0 VISL VSS ridge_tgate
xd1_11 BO11 d1_5 S0 S0B VISL VSS ridge_tgate
xd1_12 BO12 d1_6 S0B S0 VISL VSS ridge_tgate
xd1_13 BO13 d1_6 S0 S0B VISL VSS ridge_tgate
xd1_14 BO14 d1_7 S0B S0 VISL VSS ridge_tgate
xd1_15 BO15 d1_7 S0 S0B VISL VSS ridge_tgate
.ends ridge_bank_trees

.subckt ridge_bank CK PAR OBS S0 S0B S1 S1B S2 S2B S3 S3B VISL VSS
* --- bank clock buffer: one net drives SN and RN of all 16 latches
xck CK ckl VISL VSS ridge_bank_ckbuf
xa ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl ckl
+ qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ VISL VSS ridge_array16
* --- the trees on the taps (parity, shadow, observe, dummy observe)
xt qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 qx8 qx9 qx10 qx11 qx12 qx13 qx14 qx15
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 qo8 qo9 qo10 qo11 qo12 qo13 qo14 qo15
+ bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7 bx8 bx9 bx10 bx11 bx12 bx13 bx14 bx15
+ bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 bo10 bo11 bo12 bo13 bo14 bo15
+ PAR OBS S0 S0B S1 S1B S2 S2B S3 S3B VISL VSS ridge_bank_trees
* --- island decoupling in the bank: MOS gate capacitance, ~13.6 pF (F13, beside the regulator's cap_cmim);
*     m = 40 (3.4 pF) drooped 36.6 mV at ff, code 7 (R13); m = 80 (6.8 pF) 33.1 mV. m = 160 needs the
*     divider's doubled bleed (ridge_divider: 3 uA) to settle the island's 7 -> 0 step with the clock
*     stopped within 100 us at ss (design notes: droop over its budget at code 7)
XMDEC VSS VISL VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=160  ; gate on VISL: 3200 um2, ~13.6 pF; thick oxide, no gate leakage (lv: 4.8 uA a bank at ff 85 C); L = 2 um: channel RC < 0.1 ns
.ends ridge_bank
