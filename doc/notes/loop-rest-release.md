# Loop: the transistor run's rest error thrown off by the release

Seen: bench loop at ss_cold (`signoff sim signoff/falix.toml loop --corner ss_cold` on
529e93e, pump codes 15 and 13 from the first count) gave `wrong_corrections = 1` and
`run_rest_error_ps = -64.4` with a bracket of -2.7 ps, where the settling run rested at
-17.6 ps. The other four corners gave no wrong correction.

Cause: the rest fit. It takes the two cycles of highest phase error that lowered vint and
the two of lowest error that raised it. The run's second cycle after the release had fb
28 ps early and still raised vint by 0.09 mV: it carries charge that the release's first
pulse (fb 130 ps late) left in the integral pump. With it in the fit the lowering and
raising sets overlapped, the root fell at -64.4 ps, and the cycle at -25.3 ps, whose vint
moved by -0.002 mV, was counted as a wrong correction about that rest.

Fix: the rest error is fitted from the third cycle after the release; wrong_corrections is
still judged over every cycle. On the same waveforms (python3 -m meas rest on each
corner's loop_closed.txt) the rest is unchanged at tt, ss, ff and ff_hot (-6.9, -29.8,
+9.4 and +11.1 ps) and is -24.4 ps at ss_cold with a bracket of 40.6 ps; about it no cycle
moved vint the wrong way.
