# Bench loop at ff: the operating point never converged

Seen: bench `loop` at ff (`signoff sim signoff/falix.toml loop --corner ff`): after the
oscillator's tuning, the loop's transient ran for over 30 CPU minutes without
finishing, where tt took about 6. A 0.1 µs copy of the deck showed why: the initial
solution failed dynamic gmin stepping, true gmin stepping and source stepping, and
ngspice fell back to its pseudo-transient operating point ("Transient op started"),
which crawled. The same deck's operating point alone (`.op`) converged only through
true gmin stepping; at tt it converged directly.

Cause: a whole loop at −40 °C with fast devices holds many high-gain dynamic and
latching nodes (TSPC counters, PFD flip-flops, the ring held by `.ic`) whose DC
solution is nearly singular; the operating point is not a state the PLL is ever in.

Fix: the loop run starts from power-up (`uic`): every node at 0 but the ring's
starting pair, vint held at the oscillator's value by a 10 mS pull for the first
300 ns while the bias starts (its start-up budget is 0.5 µs), and the reference's
first edge at 305 ns. The same 0.1 µs copy ran in 2.3 s with `uic`.

The deck described here is now bench `loop_whole`, which keeps this start. Bench `loop`
no longer runs the whole loop from power-up: its transistor run starts in lock from the
settling run's state, as the note on starting the transistor run describes.
