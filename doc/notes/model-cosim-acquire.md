# model: the cold start flags one to two windows before the co-simulation

Seen: at tt the model's lock flag comes 44 to 58 edges before the co-simulation's at N = 30,
15 to 31 at N = 20 and 32 to 64 at N = 23, with the same search, band and codes (record
coldstart-cosim). The co-simulation spends 106 to 111 edges in ACQUIRE each time.

Cause, in part: the pumps' turn-on. cp_int and cp_prop gated their mirrors' gates with en,
so at ACQUIRE's start the mirrors' gates, held at vdd and vss, charge through the bias
diodes: bench cpfilter at tt printed cpi_on_ns 73.1 and cpp_on_ns 287.3 (90 % of the
settled current after en rises), and cp_prop sinks up to 1.8 µA first (cpp_on_min_ua).
The model's pumps give their full current from ACQUIRE's first edge. 287 ns is 11.5
edges; pushed across a count window's restart, it moves the flag by one window. The
vprop clamp and the pumps' compliance, which the model now takes from bench model's
decks, moved the model's worst case at tt by under one window and left the gap. What
gives the rest is not found: the co-simulation's ring is the case file's behavioural
ring with a hard clamp at 0.25 V, and its PFD's reset pulse and the pumps' charge sharing
at each pulse are in the transistor cells, not in the model.

Fix: the pumps' turn-on is taken out of ACQUIRE. The legs follow the code alone and cp_en
holds the phase detector in reset, so both pumps give their full current from the first
pulse (row pump_on; note on the pumps' turn-on). The lock-time row stays the model's figure;
row lock_time_cosim judges the co-simulation's cold start at N = 20 at tt, ss and ff beside it.
The model has not been compared again with the co-simulation at N = 23 and 30.
