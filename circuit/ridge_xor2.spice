* ridge_xor2: static CMOS XOR, Y = A xor B, on the island.
* Ports: A B Y VISL VSS
* Complementary 12-device form with its own input inverters. A and B each drive one inverter, one
* stack NMOS and one stack PMOS, so the two inputs carry equal load (balance of the taps, F4).
.subckt ridge_xor2 A B Y VISL VSS
XMNIA ab A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; input inverter A, minimum (logic at 2.5 MHz)
XMPIA ab A VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; 2x PMOS for even edges
XMNIB bb B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; input inverter B, same as A: equal input load
XMPIB bb B VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; same as XMPIA
* pull-down: A=B. Two series NMOS per branch
XMN1 Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1         ; 2x: two in series equal one minimum NMOS
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1       ; 2x, series
XMN3 Y ab n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; 2x, series
XMN4 n2 bb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1      ; 2x, series
* pull-up: A != B. Two series PMOS per branch
XMP1 Y ab p1 VISL sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1      ; 3x: two in series, weaker mobility; edges within ns
XMP2 p1 B VISL VISL sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1    ; 3x, series
XMP3 Y A p2 VISL sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1       ; 3x, series
XMP4 p2 bb VISL VISL sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1   ; 3x, series
.ends ridge_xor2
