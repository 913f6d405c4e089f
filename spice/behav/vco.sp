* Behavioural stand-in for the vco level (same ports): the phase integrates
* f = f0 + 12% band steps + K_I (vint - 0.9) + K_P clamp(vprop - vref, 0.25).
* f0 is set so that band 5 gives 1.2 GHz at vint = 0.9 V. ck is a tanh-shaped square.
.subckt vco vint vprop vref band2 band1 band0 ibias_vtoi ibias_dac ck ckb vdd vss
Bf fr vss V = 0.8e9 + 0.08e9*(4*(v(band2)>0.9)+2*(v(band1)>0.9)+(v(band0)>0.9))
+ + 350e6*(v(vint)-0.9) + 500e6*0.25*tanh((v(vprop)-v(vref))/0.25)
* phase in cycles: 1 F integrating f(t) A from t = 0 (0 at the operating point; the
* 1 GOhm leak gives the operating point a DC path and costs 1e-15 of the phase)
Bph vss ph I = v(fr)*(time > 1e-15)
Cph ph vss 1
Rph ph vss 1e9
Bck ck vss V = 0.9*(1+tanh(8*sin(6.283185307*v(ph))))
Bckb ckb vss V = 0.9*(1-tanh(8*sin(6.283185307*v(ph))))
Rload fr vss 1meg
.ends vco
