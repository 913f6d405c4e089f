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

Likely cause, from the decks of `signoff sim signoff/falix.toml loop --corner ss` with the
KLU solver: the transistor oscillator has not settled when the pre-run measures it. In the
100 ns pre-run the ring's period, over groups of ten, creeps from 829.2 to 834.7 ps, and
the pre-run takes the frequency from its last 30 ns, from which the closed run's vint is
set. In the closed run the period, over groups of 30, starts at 831.3 ps and reaches
834.8 ps only after about 400 ns. The ring thus runs about 0.2 % fast in the first cycles
of the closed run, fb leads, and the error rests at -70 to -103 ps before the reference
step while the integral path takes the frequency error up (track: +45, +20, +2, -45, -84,
-100, -103, -70, -73, -83 ps). At tt the same creep is smaller (821 to 834 ps in the
pre-run, mostly in its first ten periods). That run gave no wrong correction at ss
(the cycle near the loop's own rest point fell on the right side of it this time), and
none at tt.

Fix, not made yet: let the pre-run's oscillator settle before its frequency is taken (a
longer pre-run, or vint corrected from the period over its last divider periods after a
settling check, as bench prescaler's trim deck does), then judge the corrections against a
loop that starts in equilibrium.
