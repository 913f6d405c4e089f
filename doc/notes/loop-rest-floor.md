# Loop: the transistor run's rest error under its own floor

Seen: bench loop printed the transistor run's rest error beside a larger floor. At tt
(`signoff sim signoff/falix.toml loop --corner tt` on fcfd5ac) `run_rest_error_ps` was
-2.31 ps and `run_floor_ps` 11.65 ps; at ff the floor was 47.75 ps against a rest of
+1.27 ps, whose bracket was 47.7 ps. A figure under its floor says nothing, and the
static error's 25 ps budget was less than five floors away.

Cause: two.

- Device bypass in the transistor run. It spreads fb − ref from cycle to cycle and also
  changes the loop's response. At ff, after the 300 ps step, fb − ref stayed at -466,
  -434, -428, -446 and -450 ps for five cycles with bypass on; the same deck with bypass
  off from the step ran -461, -402, -347, -297 and -253 ps.
- The floor's smooth settling was one exponential, so the shape of an overshooting step
  response was counted as noise. At tt, on the run with bypass off from the step (below),
  one exponential left 3.81 ps, where the fit below leaves 0.51 ps.

Fix: the transistor run stops at the release, switches bypass off and resumes, so every
judged cycle runs without it; the operating point is still solved with bypass on. The
floor now fits a second-order settling (a damped oscillation, or two real decays) over the
ten cycles after the step and divides the squared residual by the edges less 5.

Tried first: bypass off from midway before the stepped reference edge, with the rest
taken from the ten cycles after the step. At ss the bench failed ("vint's change never
crosses zero"). The ss and ff decks were rerun with ten more reference cycles (ngspice
alone, the decks of `signoff sim` at ss on this change and at ff on fcfd5ac). At ss vint's
change crossed zero twelve cycles after the step, near -22 ps, after which fb − ref held
at +3.5 ps while vint still rose by 0.05 mV a cycle. At ff it never crossed: fb − ref held
at -11 to -13 ps while vint fell by about 0.04 mV a cycle. The ring drifts under the loop,
so vint keeps moving at a steady rate, and the phase error where vint's change is zero
differs from the one the loop holds by about 25 ps at both corners. With the whole judged
run bypass-free, the release's swing through the rest gives the crossing as before.

## Result

`signoff sim signoff/falix.toml loop --corner C` on fcfd5ac (before) and on 0e19bdb
(after); the floors before are the single-exponential measure (at tt, fcfd5ac's
`python3 -m meas floor` on that run's data, which the bench had measured with the new
fit while it was being written). Every row of the bench was
met in every run. The runs shared the machine with other work whose load changed from run
to run, so the bench's CPU minutes compare only roughly: 10.82 / 9.90 at tt, 9.46 / 8.97
at ss, 10.66 / 11.19 at ff, 9.60 / 9.89 at ss_cold and 13.22 / 11.94 at ff_hot. The last
column, the transistor run's wall time over the settling run's in the same bench run,
rose by 0.19 to 0.44 at four corners, which at those runs' load is 0.5 to 1.2 CPU minutes
more; at ff_hot it fell.

| Corner | Rest error before / after, ps | Floor before / after, ps | Static error before / after, ps | Transistor run over settling run, before / after |
|---|---|---|---|---|
| tt | -2.31 / +1.92 | 11.65 / 0.23 | 2.35 / 2.35 | 1.16 / 1.41 |
| ss | -14.69 / -22.01 | 4.90 / 0.48 | 14.69 / 22.01 | 1.13 / 1.32 |
| ff | +1.27 / +16.51 | 47.75 / 0.28 | 11.45 / 16.51 | 1.07 / 1.51 |
| ss_cold | -14.65 / -13.47 | 17.31 / 0.76 | 14.65 / 13.47 | 1.19 / 1.46 |
| ff_hot | +4.34 / -2.88 | 8.27 / 0.12 | 4.34 / 2.88 | 1.57 / 1.50 |

## Taken back: the bypass-off run at ff_hot

In the clean-clone CI run of eee12e8, which has the TSPC swallow count, bench loop at ff_hot
stopped on "rest error: vint's change never crosses zero". Over the 18 cycles that it
judges, fb − ref went from -10.7 ps at the release to -108 ps before the step, then from
-407 back to -39 ps after it. vint fell in every cycle, by 0.017 to 0.49 mV. Pre-run 1 had
left the ring at -1026 ppm, and its correction should have brought it within about 150 ppm.
The first cycles show the ring about 1300 ppm fast at the release, so the 20 cycles hold
the loop's pull-in and no cycle at rest.

Every run shows the ring fast at the release, with bypass on and off alike. Over its first
eight cycles fb − ref falls by 113 ps at ff_hot and 165 ps at ff with bypass on (fcfd5ac),
and by 90 and 74 ps with it off (0e19bdb). The cause is therefore the pre-runs, which measure
the ring over 70 to 100 ns while it still drifts, and not bypass alone.

The transistor run keeps bypass on, as on fcfd5ac, and its floors are again those of that
run. The settling run's floors and the second-order floor fit stay. Two fixes are not
built yet. Pre-run 1 could measure the ring's drift and aim vint at the middle of the
judged cycles, or the run could hold more cycles.
