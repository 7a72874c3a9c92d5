* Hand-written. The island regulator's operating point as initial conditions for the decks of the
* whole macro (macro, power, hold), whose own DC point does not converge (design notes: whole-macro
* operating point). The deck sets .param visl_ic for its code before including this file.
* Values: the regulator's DC point at tt, 3.3 V, 25 C and 20 uA of island load (a regulator-only op;
* island 948.5 mV at code 0, 1197.7 mV at code 7); VDDA-related nodes follow {vdda}. Only the slow
* nodes (island, reference filter, Gm gate and pass gate, the bias detector's state) are set; the
* OTA's cascode, tail and replica nodes settle from their own devices within a few ns. Setting them
* too (at tt values) stopped the ff run at 1.9 ns with "timestep too small" (design notes).
* Every node not named here starts at 0 V; the core charges from the island long before the first
* clock edge.
.ic v(xdut.visl)={visl_ic} v(xdut.xreg.xcl.1)={visl_ic} v(xdut.xreg.xdiv.xcff.1)={visl_ic}
+ v(xdut.xreg.fb)=0.599 v(xdut.xreg.gmg)=0.589 v(xdut.xreg.gs)=0.0154 v(xdut.xreg.pg)={vdda-0.654}
+ v(xdut.xreg.vrf)=0.6 v(xdut.xreg.xcf.1)=0.6 v(vref)=0.6 v(xdut.xreg.xota.d1)=0.840
+ v(xdut.xreg.xota.en)={vdda} v(xdut.xreg.xota.dis)=0 v(xdut.xreg.xota.xcen.1)={vdda}
+ v(xdut.xreg.xota.xcpo.1)={vdda} v(ibias)={vdda-1.188}
