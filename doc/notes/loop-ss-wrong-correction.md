# Loop: one wrong correction at ss

Seen: in the CI run of ebf8b60, bench loop's transistor run at ss gave
`wrong_corrections = 1` of 18 judged cycles, with no count error. The settling run had
locked with a static error of +1.0 ps (fb lags) at vint 0.895 V, band 7. In the
transistor run the reference step left fb 101 ps late, the error crossed zero and went
on to fb leading by up to 112 ps, and after the 300 ps step it recovered from −408 ps.
The cycle counted wrong is the one at 133.6 ns: fb leads by 36.3 ps, 37.3 ps from the
settling run's static error, and vint rose by 0.016 mV in it.

Analysis so far: vint's change per cycle in the transistor run crosses zero between the
cycles at −36 ps (+0.016 mV) and −80 ps (−0.120 mV), near −41 ps. The transistor loop at
ss therefore rests about 42 ps from the settling run's static error, and the cycle at
−36 ps lies on the right side of its own rest point. The integral pump's offset at ss is
7.5 ps at mid-window and 30.9 ps at the window's low end (bench cpfilter), which does not
explain 42 ps alone.

Cause: fb's edge. The settling run's behavioural fb (a tanh edge through 500 Ohm and
2 fF) rose in 42 ps (10 to 90 %) at ss, like ref, while the transistor divider's fb,
driven by program_ctr's 1.68/0.84 um output inverter, rose in 158 ps. The PFD's delay
grows with its input's rise time, so the two runs rest at different phase errors measured
at vdd/2. Decks of the settling run at ss (`signoff sim` of bench loop, KLU), with only
the behavioural fb slowed by a larger resistor: static error +1.0 ps at a 42 ps rise,
-23.7 ps at 163 ps, -50.0 ps at 367 ps. Most of the 42 ps is this.

Also seen on the way, and not the cause: in the 100 ns pre-run the ring's period, over
groups of ten, creeps from 829.2 to 834.7 ps and is flat within 0.05 % over its last 50
periods, from which the closed run's vint is set.

Fix, tried and not landed yet: program_ctr's fb driver at 6.72/3.36 um with its first
stage at 1.68/0.84 um (a fanout of 4 each). fb then rose in 73.5 ps at ss in the
transistor run. That run (`signoff sim signoff/falix.toml loop --corner ss`, beside the CI
run of f27eca4) gave no wrong correction and tracked +153, +135, +102, +92, +81, +67, +44,
+17, -22, +8 ps before the 300 ps step and -256, -208, -156, -87, -56, -43, -24, -17, -39,
-21 ps after it; without the change the same run rested at -70 to -103 ps before the
step. With the change, `signoff sim` of bench loop gave no count error and no wrong
correction at the five corners, and bench prescaler at tt and ss and prescaler_top at tt
no wrong period. It was not committed because its CI run could not finish in the same
session; `test.loop_fb_edge` in `signoff/pending` holds it.

The CI run of f27eca4 (without the change, KLU solver) gave no wrong correction at any
corner, ss included: the cycle near the transistor loop's own rest point fell on the right
side of it in that run, so the row passes there with the offset still in place.

Landed since: the fb driver above is in program_ctr (053cd72), and the settling run now
takes the transistor divider's measured fb edge, while the transistor run judges its
corrections about its own rest error (note on the start from vpreset). Bench loop
(`signoff sim`, 13d892d at tt, b555847 at ss) measured fb's 10 to 90 % rise in the search
deck at 59.2 ps at tt and 74.1 ps at ss, the transistor run's rest error at −10.0 ps and
−18.1 ps, and no wrong correction at either corner.
