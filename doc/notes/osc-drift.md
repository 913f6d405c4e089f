# Oscillator: frequency drifted 9 to 10 % over temperature

Seen: bench `osc` on the regular-Vt ring, `signoff sim signoff/falix.toml osc --corner
tt,ss_cold,ff_hot -j 2`, at the band and control voltages that give 1.2 GHz at each
corner's own temperature:

| corner | drift_pct | reach_margin_pct |
|---|---|---|
| tt | 10.03 | -5.01 |
| ss_cold | 8.78 | -0.35 |
| ff_hot | 9.33 | -7.75 |

The budget is 4 % peak to peak, and row `drift_hold` needs reach_margin_pct of 0 or more.

Cause: the feed current is not what moves. A design deck at tt (band 4, vint 0.917 V, vtoi
and band_dac currents measured through 0 V sources) gave 627, 630 and 626 uA at -40, 27
and 125 C, while the ring ran at 1133, 1201 and 1254 MHz. At a fixed current the ring's
supply node vring fell from 1.122 V to 0.931 V as the thresholds fell, and f rises as
I / (C vring). The product f vring / I also fell by about 8 % hot, because a larger share
of the current flows through both devices of a switching inverter. A ring fed from a fixed
vring of 1.04 V (a design deck with an ideal source) lost the same 7.6 % from 27 to 125 C,
so holding the swing alone would have left the drift near 8 % with the other sign.

Fix: each pull-up is a regular-Vt pmos (17/0.15) beside an lvt pmos (7/0.35). At a fixed
current the regular-Vt ring runs about 10 % faster hot and a ring with lvt pull-ups about
17 % slower hot, so the split cancels the two. The same design deck gave the peak-to-peak
drift of each split at tt, ss_cold and ff_hot, signed as f(125 C) - f(-40 C):

| pull-up (regular Vt / lvt, um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 24 / 0 | +10.0 % | +12.3 % | +5.6 % |
| 16 / 8 | +0.9 % | +1.6 % | -4.5 % |
| 17 / 7 | +0.6 % | +2.5 % | -3.3 % |

Result, bench `osc` on the split ring, same commands as above and `--corner ss,ff`:
drift_pct 0.98 (tt), 1.69 (ss_cold), 2.22 (ff_hot), 1.81 (ss) and 1.77 (ff). This is attempt 1 at
row drift_hold. With vtoi's wider span of attempt 2 the drift is 0.91 (tt), 1.86
(ss_cold), 2.15 (ff_hot), 2.05 (ss) and 1.76 % (ff), each at that corner's own 1.2 GHz band.
