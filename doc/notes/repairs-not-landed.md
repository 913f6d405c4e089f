# Repairs of the third review not landed: the filtered vtoi and band_dac

Seen: the repairs of R20 to R35 were built block by block and each passed its own
benches at the five corners (the branches merged in commit 48b3aa3). Together, in a
`.ci/run` of 48b3aa3 on a clean clone, bench prescaler failed at most corners and
samples before its first judged figure: lock decks ran at 1184 to 1297 MHz where the
trim deck had set 1200 MHz (tt, ss, ff_hot, tt sample 1), and the trim deck of tt
sample 2 found no settled ring. A restore to 2c6a5a0, which held the filtered vtoi and
band_dac without the other repairs, failed the same way (the ring at 3.3 GHz in the tt
lock netlist, with the divider decks still feeding vtoi from ideal sources).

Cause: not settled. The ring's frequency moves during the divider decks once vtoi and
band_dac carry their 2.3 MOhm bias filters. The decks' operating points show failed
dynamic gmin stepping, which leaves a false state (note on the ring's start), and the
filters then carry it through the whole run.

Fix: the tree of 1fb3ad3 takes every repair of 48b3aa3 except the filtered vtoi and
band_dac with their `fast` input (R21, R31, R32) and bias's headroom at ss_cold (R30),
which stay in the history of 48b3aa3 (commits 3d1cd0b, 8b3d2e9 and b6c2aaf). With the
first vtoi, every bench passed at the five corners (`signoff sim` on 1fb3ad3). The notes
on the filter bypass, on the ring current's noise and on bias's headroom describe that
design as it was run there. Landing it needs the divider decks' operating point set
from a solved bias point before the decks are judged.
