# Bench prescaler's CPU time, attempt 6: looser Newton tolerances

Changed, in a copy of f78ffb0 only: the prescaler decks' option line (`::div::rshunt`)
with `vntol=1e-4 abstol=1e-10` beside the 1 TOhm shunt. Device bypass compares a
device's terminal voltages and currents against these tolerances, so more of the
counters' and the bias cell's devices are passed over between their edges.

Runs: a 120 ns cut of the lock deck of tt sample 1 (clean-clone CI run of c798e57),
ngspice alone on one thread, three copies at once, three times each: 19.7 s on average
as written, 17.9 s with `vntol=1e-5 abstol=1e-11` and 16.5 s with `vntol=1e-4
abstol=1e-10`. The same cut took 16.8 to 30.3 s from one batch to the next on this
machine, so only the copies run side by side compare. Then `signoff sim
signoff/falix.toml prescaler --corner tt --samples 2 -j 3` on the copy.

Result: the trim deck at tt reported the ring's period still moving by 1.75 % after 160
periods and by 0.72 % after 400, against the 0.3 % it needs, and bench prescaler stopped
there with an error; the copy's runs were stopped. Bypass with the looser tolerances
lets the ring's own stages drift, as the tool notes warn for bypass alone.

Analysis: the gain was about 16 % of the lock deck's time at best, and the ring's period
is what the bench tunes and judges, so tolerances are not a way to cut the bench. The
counters (220 of the deck's 464 transistors) and the 1000 judged cycles set its cost.
