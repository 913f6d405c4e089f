* Behavioural stand-in for bias (same ports): ideal 10 uA sinks, vref and vpreset at vdd/2.
.subckt bias en fast iref_cpi iref_cpp iref_vtoi iref_dac vref vpreset vdd vss
I1 iref_cpi vss 10u
I2 iref_cpp vss 10u
I3 iref_vtoi vss 10u
I4 iref_dac vss 10u
Evref vref vss vdd vss 0.5
Evpre vpreset vss vdd vss 0.5
.ends bias
