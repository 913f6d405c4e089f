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

Cause not found yet. The row `lock_correction` stays open at ss in `signoff/pending`.
Next: print the transistor run's own settled error beside the settling run's, and compare
the two runs' vprop and the pumps' pulse widths at ss.
