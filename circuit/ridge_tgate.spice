* ridge_tgate: transmission gate on the island, one branch of the observe tree.
* Ports: A Y EN ENB VISL VSS  (on when EN high, ENB low)
.subckt ridge_tgate A Y EN ENB VISL VSS
XMN Y EN A VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1      ; 2x min: ~10 kohm on, the tree settles in ns at 2.5 MHz
XMP Y ENB A VISL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; same width: passes the high level the NMOS cannot
.ends ridge_tgate
