* ridge_array16: the drawn unit array of Ridge. 16 latch units, each a ridge_latch with a ridge_tap
* on Q and on QB, plus an edge dummy unit at each end so that units 0 and 15 see the same
* neighbourhood as the inner ones (layout: equal poly and diffusion surroundings).
* Ports: SN0..SN15 RN0..RN15 QX0..QX15 QO0..QO15 BX0..BX15 BO0..BO15 VISL VSS
*   QX/BX: T1 outputs of the Q/QB taps (to the XOR and the shadow XOR), QO/BO: T2 outputs
*   (to the observe tree and its dummy). SN and RN of every latch are separate pins (F2).
* Latch i is xl<i>, its output nets q<i> and qb<i>. Every Q and QB route is equal in length and
* layer. Drawn by layout/ridge_array16.py: the wire loads are those of the extracted netlist
* (build/extracted/ridge_array16.spice), so this schematic carries none.
.subckt ridge_array16 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 RN0 RN1 RN2 RN3 RN4 RN5 RN6 RN7 RN8 RN9 RN10 RN11 RN12 RN13 RN14 RN15
+ QX0 QX1 QX2 QX3 QX4 QX5 QX6 QX7 QX8 QX9 QX10 QX11 QX12 QX13 QX14 QX15
+ QO0 QO1 QO2 QO3 QO4 QO5 QO6 QO7 QO8 QO9 QO10 QO11 QO12 QO13 QO14 QO15
+ BX0 BX1 BX2 BX3 BX4 BX5 BX6 BX7 BX8 BX9 BX10 BX11 BX12 BX13 BX14 BX15
+ BO0 BO1 BO2 BO3 BO4 BO5 BO6 BO7 BO8 BO9 BO10 BO11 BO12 BO13 BO14 BO15
+ VISL VSS
* --- edge dummies: latch held in reset (SN = RN = VSS, outputs high), taps in place, outputs open
xdl VSS VSS dlq dlqb VISL VSS ridge_latch
xdltq dlq dlqx dlqo VISL VSS ridge_tap
xdltb dlqb dlbx dlbo VISL VSS ridge_tap
xdr VSS VSS drq drqb VISL VSS ridge_latch
xdrtq drq drqx drqo VISL VSS ridge_tap
xdrtb drqb drbx drbo VISL VSS ridge_tap
* --- unit 0
xl0 SN0 RN0 q0 qb0 VISL VSS ridge_latch
xtq0 q0 QX0 QO0 VISL VSS ridge_tap
xtb0 qb0 BX0 BO0 VISL VSS ridge_tap
* --- unit 1
xl1 SN1 RN1 q1 qb1 VISL VSS ridge_latch
xtq1 q1 QX1 QO1 VISL VSS ridge_tap
xtb1 qb1 BX1 BO1 VISL VSS ridge_tap
* --- unit 2
xl2 SN2 RN2 q2 qb2 VISL VSS ridge_latch
xtq2 q2 QX2 QO2 VISL VSS ridge_tap
xtb2 qb2 BX2 BO2 VISL VSS ridge_tap
* --- unit 3
xl3 SN3 RN3 q3 qb3 VISL VSS ridge_latch
xtq3 q3 QX3 QO3 VISL VSS ridge_tap
xtb3 qb3 BX3 BO3 VISL VSS ridge_tap
* --- unit 4
xl4 SN4 RN4 q4 qb4 VISL VSS ridge_latch
xtq4 q4 QX4 QO4 VISL VSS ridge_tap
xtb4 qb4 BX4 BO4 VISL VSS ridge_tap
* --- unit 5
xl5 SN5 RN5 q5 qb5 VISL VSS ridge_latch
xtq5 q5 QX5 QO5 VISL VSS ridge_tap
xtb5 qb5 BX5 BO5 VISL VSS ridge_tap
* --- unit 6
xl6 SN6 RN6 q6 qb6 VISL VSS ridge_latch
xtq6 q6 QX6 QO6 VISL VSS ridge_tap
xtb6 qb6 BX6 BO6 VISL VSS ridge_tap
* --- unit 7
xl7 SN7 RN7 q7 qb7 VISL VSS ridge_latch
xtq7 q7 QX7 QO7 VISL VSS ridge_tap
xtb7 qb7 BX7 BO7 VISL VSS ridge_tap
* --- unit 8
xl8 SN8 RN8 q8 qb8 VISL VSS ridge_latch
xtq8 q8 QX8 QO8 VISL VSS ridge_tap
xtb8 qb8 BX8 BO8 VISL VSS ridge_tap
* --- unit 9
xl9 SN9 RN9 q9 qb9 VISL VSS ridge_latch
xtq9 q9 QX9 QO9 VISL VSS ridge_tap
xtb9 qb9 BX9 BO9 VISL VSS ridge_tap
* --- unit 10
xl10 SN10 RN10 q10 qb10 VISL VSS ridge_latch
xtq10 q10 QX10 QO10 VISL VSS ridge_tap
xtb10 qb10 BX10 BO10 VISL VSS ridge_tap
* --- unit 11
xl11 SN11 RN11 q11 qb11 VISL VSS ridge_latch
xtq11 q11 QX11 QO11 VISL VSS ridge_tap
xtb11 qb11 BX11 BO11 VISL VSS ridge_tap
* --- unit 12
xl12 SN12 RN12 q12 qb12 VISL VSS ridge_latch
xtq12 q12 QX12 QO12 VISL VSS ridge_tap
xtb12 qb12 BX12 BO12 VISL VSS ridge_tap
* --- unit 13
xl13 SN13 RN13 q13 qb13 VISL VSS ridge_latch
xtq13 q13 QX13 QO13 VISL VSS ridge_tap
xtb13 qb13 BX13 BO13 VISL VSS ridge_tap
* --- unit 14
xl14 SN14 RN14 q14 qb14 VISL VSS ridge_latch
xtq14 q14 QX14 QO14 VISL VSS ridge_tap
xtb14 qb14 BX14 BO14 VISL VSS ridge_tap
* --- unit 15
xl15 SN15 RN15 q15 qb15 VISL VSS ridge_latch
xtq15 q15 QX15 QO15 VISL VSS ridge_tap
xtb15 qb15 BX15 BO15 VISL VSS ridge_tap
.ends ridge_array16
