* Behavioural stand-in for cp_int (same ports): up sources, dn sinks I = 0.332 uA x (6 + code)
* into vout; preset ties vout to vpreset through 1 kOhm.
.subckt cp_int up upb dn dnb preset vpreset icode3 icode2 icode1 icode0 ibias vout vdd vss
Bcp vout vss I = -0.3321u*(6+8*(v(icode3)>0.9)+4*(v(icode2)>0.9)+2*(v(icode1)>0.9)+(v(icode0)>0.9))
+ * (0.5*(1+tanh((v(up)-0.9)*40)) - 0.5*(1+tanh((v(dn)-0.9)*40)))
Spre vout vpreset preset vss cpi_sw
.model cpi_sw sw(vt=0.9 vh=0.05 ron=1k roff=1e12)
Rib ibias vdd 50k
.ends cp_int
