* ridge_tap: two minimum inverters in series on one latch output (Ridge architecture, Design
* decisions: Balance; F1, F4). T1 is the only load on the latch node; it drives one XOR (or shadow
* XOR) input and T2. T2 isolates the observe tree: whatever the select does behind T2 reaches the
* latch node only through two gains, never directly.
* Ports: A (latch node) Y1 (T1 out, to the XOR) Y2 (T2 out, to the TG tree) VISL VSS
.subckt ridge_tap A Y1 Y2 VISL VSS
XMN1 Y1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; T1 minimum: least capacitance on the latch node (noise, Balance)
XMP1 Y1 A VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; T1 PMOS 2x: rise within ~1 ns into one XOR input + T2, still small
XMN2 Y2 Y1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1    ; T2 minimum: drives one TG (tree side) at 2.5 MHz
XMP2 Y2 Y1 VISL VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; T2 PMOS 2x, as T1
.ends ridge_tap
