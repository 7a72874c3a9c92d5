* ridge_lshift: island-level (VISL 0.95-1.20 V) to core-level (VDD 1.08-1.32 V) shifter
* Ports: A (island logic in) Y (core logic out, same polarity) VISL VDD VSS
* Island inverter pair makes both polarities at full island swing; two NMOS pull-downs
* fight a cross-coupled, current-limited PMOS pair on VDD. Each side's PMOS is off (gate at VDD)
* once the other side has flipped, so nothing conducts at rest (F8: no static current).
* Worst flip: sf, -20 C, VISL 0.95 V, VDD 1.32 V; the pull-down there sinks >= 2x the PMOS current.
.subckt ridge_lshift A Y VISL VDD VSS
* --- island side: the only load on A is one minimum inverter (the XOR tree's last stage sees 1 gate)
XMN1 ab A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1      ; minimum input, light load on the island net
XMP1 ab A VISL VISL sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1   ; 1.5x NMOS for equal island edges
XMN2 abb ab VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; second inverter: true phase for the pull-down
XMP2 abb ab VISL VISL sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ; 1.5x NMOS
* --- core side: cross-coupled latch on VDD
XMN3 x abb VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1     ; pull-down at Vgs=VISL: >= 2x the PMOS it fights (sf, -20 C, 0.95 -> 1.32 V)
XMN4 xb ab VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1     ; mirror of XMN3
XMP3 x xb VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1       ; long, narrow: weak against XMN4/XMN3 (current-limited load, F8)
XMP4 xb x VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1       ; mirror of XMP3
* --- output: restoring inverter on VDD; x is low when A is high, so Y follows A
XMN5 Y x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       ; drives one flip-flop D pin (~2 fF) and the wire
XMP5 Y x VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1      ; 1.5x NMOS
XMN6 yd xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; dummy inverter: xb carries the same load as x, equal edges
XMP6 yd xb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1    ; dummy, output unconnected
.ends ridge_lshift
