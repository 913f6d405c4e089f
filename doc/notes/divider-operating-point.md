# Divider benches: the operating point took minutes or failed

Seen: bench prescaler (signoff sim, dev configuration, no mismatch) at ss_cold and at ff
ran past its 20-minute limit. At ss_cold the lock deck alone took 17 minutes; at ff it
had not left its operating point after 20 minutes. Re-running the lock deck's operating
point by hand: ss_cold 661 s with ngspice's default solver (dynamic gmin, true gmin and
source stepping all failed before it fell back); ff still unsolved after 300 s, with KLU
too. The oscillator alone (with tspc_div2 as its load) solved in under a second.

Cause: the TSPC flops (program_ctr, tspc_div2) have nodes with no DC path at one clock
level (stage 3's output while the clock is low, stage 1 and 2 nodes while it is high). At
the operating point these float, so Newton needs gmin and source stepping, and with the
ring and bias beside them those failed.

Fix: the bench's decks carry `.option rshunt=1e12`, a 1 TOhm resistor from every node to
ground. On a 10 fF node that is a 10 ms time constant and at most 1.8 pA: nothing against
a 4 us transient. The operating point then solved in 1 to 2 s at tt, ss, ff, ss_cold,
ff_hot and three mismatch seeds (tt 2, tt 3, ss 2), with and without KLU. The circuit is
unchanged; any deck that holds the divider with the ring and bias (the loop) meets the
same operating point.
