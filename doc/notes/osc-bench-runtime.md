# Oscillator bench: 30 CPU minutes a corner

Seen: bench `osc` took about 30 CPU minutes a corner and ran past its 10-minute time-out
at tt (`signoff sim signoff/falix.toml osc --corner tt`). It ran 51 decks, each its own
ngspice process, each 140 ns at a 6 ps step, so that 42 cycles fitted at 0.3 GHz.

Cause: the stop time was set for the slowest ring at every point, the step for the
fastest, and the models and netlist were loaded for each point.

Fix: the points of one temperature share one ngspice process (`::osc::batch` in the
oscillator library). Between points the sources are set by `alter` and the transient is
repeated. Each point counts ck's rising edges 11 to 21 and takes its stop time and step
(50 to 60 steps a cycle) from the frequency of the nearest point already measured. A point
that ends short is rerun with a stop time 2.5 times longer. vmon's trip points come from a
10 mV sweep refined by 0.5 mV sweeps around each trip. osc_tune measures band 4 and the
bands around the nearest one instead of all eight. The bench takes 82 to 105 CPU seconds a
corner (`signoff sim signoff/falix.toml osc --corner tt,ss_cold,ff_hot,ss,ff -j 2`), and
osc_tune alone, vmon included, about 24 CPU seconds (ff_hot).

Two things set the short decks' accuracy.

- Device bypass (`bypass=1`) jitters the ring's period by about 0.3 % from cycle to cycle
  (band 0 at tt: 1937 to 1956 ps). With bypass off the period repeats to 0.1 ps, so the
  batch decks run with `bypass=0`.
- With only op0 and on0 set at the start, the two single-ended rings settle against each
  other for about 20 cycles. All six ring nodes are now set in the differential state
  (`.ic`). The split-pull-up ring still settles by about 0.15 % between edges 7 and 20,
  so the count starts at edge 11.

Check against long decks (tt, bypass off, 6 ps step, edges 21 to 55 or 59 counted):

| point | long deck | bench | difference |
|---|---|---|---|
| band 0, vint 0.46875 V | 587.00 MHz | 587.02 MHz | +0.003 % |
| band 7, vint 1.32824 V | 1636.50 MHz | 1635.1 MHz | -0.09 % |

On the ring before the split pull-up, with the count from edge 7, the same check gave
+0.01 % (band 0, window low), -0.05 % (band 4, vpreset) and -0.06 % (band 7, vpreset). The
old bench's 140 ns decks, which ran with bypass on, read 0.05 to 0.24 % away from the bench
at the eight bands at vpreset.
