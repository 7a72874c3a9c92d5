* ridge_core: the 128-latch core of Ridge on the island supply.
* Ports: CLK PAR OBS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 VISL VSS
*   CLK: island clock in (core-level drive; high = evaluate, low = reset). PAR: parity of the 128
*   latches. OBS: the latch named by SEL (SEL6:4 the bank, SEL3:0 the latch in the bank), Q side.
*   SEL: core-rail static levels, buffered here onto the island. A high SEL at VDD > VISL holds the
*   input PMOS off harder, so the buffers draw no static current at any rail combination.
* Banks xb0..xb7. Clock: input buffer, then a top-tree driver into the eight bank buffers.
.subckt ridge_core CLK PAR OBS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 VISL VSS
* --- island clock input buffer and top tree
XMNC1 ckn CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1         ; input stage: ~4 fF on the core-level clock, fan-out ~6
XMPC1 ckn CLK VISL VISL sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; 2x NMOS; off at CLK = VDD > VISL
XMNC2 ckt ckn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1         ; top-tree driver: 8 bank inputs (~50 fF) + spine (~40 fF), fan-out ~4
XMPC2 ckt ckn VISL VISL sg13_lv_pmos w=12u l=0.13u ng=1 m=1      ; 2x NMOS, even edges into all banks
Cwckt ckt VSS 40f   ; estimated wire load: H-tree to 8 banks, ~200 um Metal3
* --- select buffers: SEL (core level) -> SB -> S on the island
XMNS0 s0b SEL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; static select: minimum
XMPS0 s0b SEL0 VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; minimum
XMNT0 s0 s0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1       ; minimum
XMPT0 s0 s0b VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1      ; minimum
XMNS1 s1b SEL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; as bit 0
XMPS1 s1b SEL1 VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; as bit 0
XMNT1 s1 s1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1       ; as bit 0
XMPT1 s1 s1b VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1      ; as bit 0
XMNS2 s2b SEL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; as bit 0
XMPS2 s2b SEL2 VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; as bit 0
XMNT2 s2 s2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1       ; as bit 0
XMPT2 s2 s2b VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1      ; as bit 0
XMNS3 s3b SEL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; as bit 0
XMPS3 s3b SEL3 VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; as bit 0
XMNT3 s3 s3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1       ; as bit 0
XMPT3 s3 s3b VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1      ; as bit 0
XMNS4 s4b SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; as bit 0
XMPS4 s4b SEL4 VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; as bit 0
XMNT4 s4 s4b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1       ; as bit 0
XMPT4 s4 s4b VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1      ; as bit 0
XMNS5 s5b SEL5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; as bit 0
XMPS5 s5b SEL5 VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; as bit 0
XMNT5 s5 s5b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1       ; as bit 0
XMPT5 s5 s5b VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1      ; as bit 0
XMNS6 s6b SEL6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; as bit 0
XMPS6 s6b SEL6 VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; as bit 0
XMNT6 s6 s6b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1       ; as bit 0
XMPT6 s6 s6b VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1      ; as bit 0
* --- eight banks, each with its own clock buffer, parity tree and observe tree
xb0 ckt par0 obs0 s0 s0b s1 s1b s2 s2b s3 s3b VISL VSS ridge_bank
xb1 ckt par1 obs1 s0 s0b s1 s1b s2 s2b s3 s3b VISL VSS ridge_bank
xb2 ckt par2 obs2 s0 s0b s1 s1b s2 s2b s3 s3b VISL VSS ridge_bank
xb3 ckt par3 obs3 s0 s0b s1 s1b s2 s2b s3 s3b VISL VSS ridge_bank
xb4 ckt par4 obs4 s0 s0b s1 s1b s2 s2b s3 s3b VISL VSS ridge_bank
xb5 ckt par5 obs5 s0 s0b s1 s1b s2 s2b s3 s3b VISL VSS ridge_bank
xb6 ckt par6 obs6 s0 s0b s1 s1b s2 s2b s3 s3b VISL VSS ridge_bank
xb7 ckt par7 obs7 s0 s0b s1 s1b s2 s2b s3 s3b VISL VSS ridge_bank
* --- parity of the eight banks (7 XOR)
xc1_0 par0 par1 c1_0 VISL VSS ridge_xor2
xc1_1 par2 par3 c1_1 VISL VSS ridge_xor2
xc1_2 par4 par5 c1_2 VISL VSS ridge_xor2
xc1_3 par6 par7 c1_3 VISL VSS ridge_xor2
xc2_0 c1_0 c1_1 c2_0 VISL VSS ridge_xor2
xc2_1 c1_2 c1_3 c2_1 VISL VSS ridge_xor2
xc3_0 c2_0 c2_1 PAR VISL VSS ridge_xor2
Cwpar PAR VSS 10f   ; estimated wire load: parity route to the shifter, ~50 um
* --- observe tree 8 -> 1 over the banks (SEL6:4)
xo1_0 obs0 o1_0 s4b s4 VISL VSS ridge_tgate
xo1_1 obs1 o1_0 s4 s4b VISL VSS ridge_tgate
xo1_2 obs2 o1_1 s4b s4 VISL VSS ridge_tgate
xo1_3 obs3 o1_1 s4 s4b VISL VSS ridge_tgate
xo1_4 obs4 o1_2 s4b s4 VISL VSS ridge_tgate
xo1_5 obs5 o1_2 s4 s4b VISL VSS ridge_tgate
xo1_6 obs6 o1_3 s4b s4 VISL VSS ridge_tgate
xo1_7 obs7 o1_3 s4 s4b VISL VSS ridge_tgate
xo2_0 o1_0 o2_0 s5b s5 VISL VSS ridge_tgate
xo2_1 o1_1 o2_0 s5 s5b VISL VSS ridge_tgate
xo2_2 o1_2 o2_1 s5b s5 VISL VSS ridge_tgate
xo2_3 o1_3 o2_1 s5 s5b VISL VSS ridge_tgate
xo3_0 o2_0 OBS s6b s6 VISL VSS ridge_tgate
xo3_1 o2_1 OBS s6 s6b VISL VSS ridge_tgate
Cwobs OBS VSS 10f   ; estimated wire load: observe route to the shifter, ~50 um
.ends ridge_core
