# Controller: a loss of phase alone ran the search again

Seen: the design review's working of a supply droop on a locked loop (review rows R54 and
R57; not simulated there). With the ring's supply pushing, a droop of 50 to 60 mV moves
the ring 0.8 to 1.2 %, the loop's phase error stays above lockdet's window for a few
hundred ns, phase_ok fails twice in 8 cycles, and LOCKED went to LOST, which searched the
bands again for about 7 µs with the core clock sweeping through them. A stopped fb also
failed phase first, so it went the same way, and the search's own causes never acted
before it.

Cause: LOCKED had one exit for every loss test. Loss of phase, which a droop or a runt
reference pulse gives with the band still right, ran the same full search as vint at a
trip point or a count off by two, which say that the band is wrong.

Fix: loss of phase alone goes to RECOVER, which clears lock and sets the sticky loss bit
but keeps the band, the codes and the pumps, and runs ACQUIRE's lock test and timeout
again. The search causes (vmon's flags, a count window off by two or more, the watchdog,
and fb's synchronised count unchanged over two reference edges, a new test) stay armed in
RECOVER on every cycle and go to SEARCH without spending a retry, and in LOCKED they win
over phase on the same edge. Bench logic's new cases show it at the tt, ss and ff case
files (vvp on each file, on the commit that added RECOVER): a 90 mV droop held 20 µs, with
the ring moved by 252 MHz/V (the review's ss_cold pushing; bench osc gave 258.3 there in
the clean-clone CI run of 882d670) and vmon's high trip lowered by the droop, relocks 1.35 to 1.60
µs after each edge with no search and the same band; a stopped fb reaches SEARCH 4.5
reference cycles after its last edge, with no retry spent. A runt reference pulse now
relocks in 3.0 µs against 4.7 µs through the search. The droop in the model, and at the
highest lock point that search error and drift allow, are on the open list.
