# Controller: the window restart, ACQUIRE's own timeout and the tie rule

The count window in ACQUIRE now restarts where a quiet run starts, the timeout runs on a
counter of its own, and a tied search keeps the last band probed. Two faults showed up
while the model and the benches were brought to these rules.

## The model entered ACQUIRE one edge before the controller

Seen: known-answer tests of `model/coldstart.py` against the RTL's edges by hand. The
model's search ended at the last count's edge and released the loop there, where the RTL
ends the search at that edge, loads the band and the codes in SP_LOAD and releases the loop
one edge later. Bench logic's lock times already held the load cycle, the model's did not.

Cause: the load cycle came into the RTL with the 4-bit pump codes and the model's cold
start was not changed with it.

Fix: the model takes the load edge, so ACQUIRE begins at edge 147 after three probes and
187 after four, as in the RTL, and its lock times grow by 25 ns. pytest of model/tests
passes with the edges derived by hand.

## The restart lengthened the co-simulation's lock

Seen: bench logic at tt on ad6a4dc. The co-simulation at N = 30 flagged at 6.30 µs from
the reset's release, against 6.05 µs with fixed windows on 051e468, with the same band,
codes and vint. phase_ok failed in every cycle from 4.56 to 5.49 µs.

Cause: the rule. The flag now comes one whole window after the quiet run starts. With fixed
windows it came at the first window end at least 16 quiet cycles on, which here was 25
cycles after the quiet start. The restart gains when a quiet run starts within 16 cycles
of a fixed window's end and loses when it starts 17 to 31 cycles before one. In the Icarus
bench the worst cold start fell at tt (6.97 to 6.59 µs) and ss (6.97 to 6.74 µs) and rose
at ff (6.17 to 6.49 µs).

Fix: none in the RTL. Every lock is within 8 µs and the plan's 6.8 µs. Restarting only when
the running window has fewer than LOCK_OK_CYCLES cycles left would flag at the earlier of
the two, still within one window of the quiet start. It is not built, since the plan asks
for a restart at every quiet start.
