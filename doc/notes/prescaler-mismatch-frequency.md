# Prescaler bench: lock frequency under mismatch

Seen: in the CI run of ebf8b60, the mismatch samples of bench prescaler ran their lock
decks at 1180 to 1235 MHz at tt and 1178 to 1227 MHz at ss (`f_lock_mhz`), although the
tuning put the ring at 1200 to 1202 MHz (`f_tune_mhz`) in every sample. The window
margins follow the frequency: 227 ps at 1235 MHz and 269 ps at 1180 MHz at tt. At the
nominal corners the two frequencies agree within 0.4 %.

Likely cause, not yet confirmed by a deck: each sample keeps its seed, but a device's
mismatch draw depends on the deck it is in. The tuning decks hold the bias cell and
vmon, while the lock decks take vref and the reference currents as ideal sources from a
separate operating-point deck, so the ring, vtoi and band_dac of the lock deck do not
carry the tuning decks' draws. The earlier lock decks, which held the bias cell, gave
window margins within 1 ps of each other over three samples at tt.

Fix, still open: tune the ring in the lock deck's own instance order (a short deck of
the same netlist ahead of the lock run), so that every sample is judged at 1.2 GHz. Until
then the rows under mismatch are judged at up to 3 % off 1.2 GHz, in both directions, and
`signoff/pending` lists the item as `test.prescaler_mismatch_frequency`.

## Two faults of the bench that it exposed

Seen: in the same run, samples 6, 7 and 8 at ss gave 82, 191 and 1 wrong prescaler
periods with no wrong divider period, and two decks (ss sample 5, S = 0, and tt sample 1,
S = 1) ended one fb period short.

Cause: the wrong periods were counted against ckb. The bench chose the clock from the
first 40 pout rises after the ring's start, while the ring was still settling, and never
checked ckb. Over the judged cycles pout rose 0.43 to 0.49 T after a ck rise (the
selected phase moves it), so within 0.07 T of a ckb rise, where a count flips. Counted
against ck, the same data give the right pattern in every deck. The short decks ran 1.9 %
below the tuned frequency, more than the 16 spare cycles held after the ring's start.

Fix: the bench takes, of ck and ckb, the clock whose rises lie farthest from every judged
rise of pout (and of fb). The CI run of c0768cd stopped the planted late-swallow fault's
runs with an error where neither clock lay 0.1 T from all rises, so the fault went
uncaught; the bench now notes that case and counts on, and on that run's data the fault
gives 124 wrong periods at tt and 126 at ss. The decks
hold 24 spare cycles. Judged again with the new choice, the data of the 21 prescaler runs (five corners and 16 samples)
of that CI run gave no wrong period; the two short decks still ended short, since their
length was set when they ran.
