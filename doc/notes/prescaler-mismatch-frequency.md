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
