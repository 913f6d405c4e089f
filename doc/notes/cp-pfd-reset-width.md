# pfd: reset pulse too long at first, then outputs skewed and edges too slow for the pumps

Seen (design decks of pfd alone with 15 fF loads, then with both pumps as the load, the
transient of the cpfilter bench; not the committed bench figures):

- tt, first cut (minimum inverters, three-inverter reset delay): the both-high pulse was
  656 ps (tt) to 892 ps (ss_cold), ref to up 560 ps. Cause: each stage drove its own
  gates plus the 1 fF per terminal wire loads with 0.42/0.84 um devices, about 70 to
  200 ps a stage. Fix: no extra delay inverters; the reset loop itself (u1, NAND R0,
  driver D0, x, y) is the delay, each of its devices sized for about 35 ps a stage, and
  the output stages moved off the loop node u1 behind a small inverter.
- ss_cold, output pass gate 0.64/0.64 um: up against upb skewed 51 ps (the pass gate
  passes a rising edge through its pmos half, weak when cold). Fix: pass gate 0.55 n /
  1.25 p at first, a cross-coupled pair on each output pair; skew 5 ps (tt) to 13 ps
  (ff_hot).
- With the pumps attached, output drivers 1.5/3 um gave edges near 100 ps and the
  integral pump's net charge per cycle reached 56 ps of its current at tt and 86 ps at
  ss_cold (cpfilter, first full run, `cpi_offset_ps`); see the note on the pump's net
  charge. Fix: drivers 3/6 um behind a tapered two-inverter chain, pass gate 1.1/2.5 um,
  cross-coupled pair 0.84/1.68 um.

Result (cpfilter bench through `signoff sim`, corners tt, ss, ff, ss_cold, ff_hot):
`pfd_reset_min_ps` .. `pfd_reset_max_ps` 205..212 (tt), 235..246 (ss), 168..173 (ff),
274..280 (ss_cold), 169..178 (ff_hot), limit 150..300; `pfd_skew_ps` 10, 12, 10, 11, 13.
