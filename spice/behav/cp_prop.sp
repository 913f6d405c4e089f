* Behavioural stand-in for cp_prop (same ports): I = 2.33 uA x (6 + code), up sources, dn sinks.
.subckt cp_prop up upb dn dnb icode3 icode2 icode1 icode0 ibias vout vdd vss
Bcp vout vss I = -2.325u*(6+8*(v(icode3)>0.9)+4*(v(icode2)>0.9)+2*(v(icode1)>0.9)+(v(icode0)>0.9))
+ * (0.5*(1+tanh((v(up)-0.9)*40)) - 0.5*(1+tanh((v(dn)-0.9)*40)))
Rib ibias vdd 50k
.ends cp_prop
