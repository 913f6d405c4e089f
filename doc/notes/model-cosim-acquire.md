# model: the cold start flags one to two windows before the co-simulation

Seen: at tt the model's lock flag comes 44 to 58 edges before the co-simulation's at N = 30,
15 to 31 at N = 20 and 32 to 64 at N = 23, with the same search, band and codes (record
coldstart-cosim). The co-simulation spends 106 to 111 edges in ACQUIRE each time.

Cause, in part: the pumps' turn-on. cp_int and cp_prop gate their mirrors' gates with en,
so at ACQUIRE's start the mirrors' gates, held at vdd and vss, charge through the bias
diodes: bench cpfilter at tt prints cpi_on_ns 73.1 and cpp_on_ns 287.3 (90 % of the
settled current after en rises), and cp_prop sinks up to 1.8 µA first (cpp_on_min_ua).
The model's pumps give their full current from ACQUIRE's first edge. 287 ns is 11.5
edges; pushed across a count window's restart, it moves the flag by one window. The
vprop clamp and the pumps' compliance, which the model now takes from bench model's
decks, moved the model's worst case at tt by under one window and left the gap. What
gives the rest is not found: the co-simulation's ring is the case file's behavioural
ring with a hard clamp at 0.25 V, and its PFD's reset pulse and the pumps' charge sharing
at each pulse are in the transistor cells, not in the model.

Fix: not built. The pumps' mirrors biased from the bias enable, with en steering their
switches only, would take the turn-on out of ACQUIRE; the model could then be compared
again, with the co-simulation's ring table made from the same bench model run. The
lock-time row stays the model's figure; the latest co-simulated flag at tt, 7.425 µs
(N = 20), is inside the 8 µs limit.
