* FALIX divider, N = 4P - S
.subckt divider ck p3 p2 p1 p0 s1 s0 hold fb vdd vss

* prescaler, the drawn block
xpre ck sel1 sel0 pout ph0 ph1 ph2 ph3 vdd vss prescaler

* swallow counter and Gray pointer
* Its pointer flops run from their own clock buffer on pout, so the program counter's
* clock load stays off the select path.
xsw pout load s1 s0 sel1 sel0 vdd vss swallow_ctr

* program counter, load and fb
* hold high keeps both counters in load, so a change of P or S never gives a partial load.
xpc pout p3 p2 p1 p0 hold load fb vdd vss program_ctr
.ends divider
