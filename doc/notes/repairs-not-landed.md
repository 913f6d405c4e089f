# Repairs of the third review not landed: bench prescaler with the filtered vtoi

Seen: the repairs of R20 to R35 were built block by block and each passed its own
benches at the five corners (the branches merged in commit 48b3aa3). Together, in a
`.ci/run` of 48b3aa3 on a clean clone, bench prescaler failed at most corners and
samples before its first judged figure: lock decks ran at 1184 to 1297 MHz where the
trim deck had set 1200 MHz (tt, ss, ff_hot, tt sample 1), and the trim deck of tt
sample 2 found no settled ring. An earlier run of 13d892d failed the same way in its
trim decks, and bench loop's search deck stopped at ss with the ring at a fraction of
its swing and no fb edge.

Cause: not settled. The ring's frequency moves during the divider decks once vtoi and
band_dac carry their 2.3 MOhm bias filters and the bias cell sits in the deck. The
decks' operating points show failed dynamic gmin stepping, which in the search deck left
a false state; holding those nets with `.ic` fixed the search deck at ss (bench loop
met every row there), and bypassing the filters in the divider decks (fast high) fixed
the trim decks but not the drift of every lock deck.

Fix: not made. This tree keeps the cells and benches of 626ecec with bench model added
(93216a4), whose parts were verified: the cells of the CI run of ba49ab1, with
falix_core's enables split, and bench model, run at the five corners (`signoff sim`,
cf82ccf). A first restore to 2c6a5a0 still held the filtered vtoi and band_dac, and
its `.ci/run` failed in bench prescaler the same way (the ring at 3.3 GHz in the tt lock
netlist, where the divider decks still fed vtoi from ideal sources with fast low). The repairs stay in the history of 48b3aa3 with their notes,
figures and attempt records; each review row in `signoff/pending` says where.
