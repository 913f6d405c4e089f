# Repairs of the third review not landed: the filtered vtoi and band_dac

Seen: the repairs of R20 to R35 were built block by block and each passed its own
benches at the five corners (the branches merged in commit 48b3aa3). Together, in a
`.ci/run` of 48b3aa3 on a clean clone, bench prescaler failed at most corners and
samples before its first judged figure: lock decks ran at 1184 to 1297 MHz where the
trim deck had set 1200 MHz (tt, ss, ff_hot, tt sample 1), and the trim deck of tt
sample 2 found no settled ring. A restore to 2c6a5a0, which held the filtered vtoi and
band_dac without the other repairs, failed the same way (the ring at 3.3 GHz in the tt
lock netlist, with the divider decks still feeding vtoi from ideal sources).

Cause: after failed dynamic gmin stepping, ngspice returned an operating point that is
no DC solution (bias's enable inverter at 0.76 V with en at vdd, vtoi's mirror gate
0.2 V low), and the ring started at up to 3.2 GHz; the 2.3 MOhm filters then carried
the error through the run (note on the divider decks' false operating point).

Fix: the tree of 1fb3ad3 takes every repair of 48b3aa3 except the filtered vtoi and
band_dac with their `fast` input (R21, R31, R32) and bias's headroom at ss_cold (R30).
With the first vtoi, every bench passed at the five corners (`signoff sim` on 1fb3ad3).
A bias point deck that gives every node of bias and the vco to the divider decks as
`.ic` cured the divider decks with the filtered cells (history of 53ffb7b: bench
prescaler met at the five corners and at tt samples 1 and 2). The filtered cells still
stay out of this tree, because bench startup's stall_periods reached 3.06 at tt and
3.99 at ss with them, against at most 2: the bias cell's 40 uA slews the filtered mirror
gates, so the ring's first periods stretch. The notes on the filter bypass, on the ring
current's noise and on bias's headroom describe that design as it was run there.
