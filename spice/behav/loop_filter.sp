* Behavioural stand-in for loop_filter (same ports): ideal C_I, R_P, C_P at the plan's values.
.subckt loop_filter vint vprop vref vdd vss
CI vint vss 4.5p
RP vprop vref 15k
CP vprop vss 0.45p
.ends loop_filter
