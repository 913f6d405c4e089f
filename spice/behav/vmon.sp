* Behavioural stand-in for vmon (same ports): flags at 0.45 V and vdd - 0.45 V.
.subckt vmon vint vlow vhigh vdd vss
Blo vlow vss V = v(vdd)*(0.5+0.5*tanh((0.45-v(vint))*100))
Bhi vhigh vss V = v(vdd)*(0.5+0.5*tanh((v(vint)-v(vdd)+0.45)*100))
.ends vmon
