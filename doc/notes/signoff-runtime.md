# Sign-off run: bench time-outs set on a faster machine

Seen: `.ci/run` on a clean clone of 7d4a3da, 8 cores, this machine. Every run of bench
osc (15 minutes), prescaler (40) and loop (60) reached its time-out; the first
`signoff run` had not finished one of them after an hour. The same benches had passed
within those limits in the clean-clone run of 61fce43, where a prescaler lock deck took
2 to 5 CPU minutes and the loop's transient at tt about 6.

Measured here (ngspice alone on an otherwise idle core unless said):
- one oscillator deck (140 ns, 6 ps steps): 42 s alone, 46 to 51 s with eight at once,
  about 60 s beside the sign-off run;
- the prescaler's lock deck cut to 0.05 us: 35 s (3010 time points: the 16.7 ps maximum
  step, so the step count is set by the 50 steps a cycle, not by the error control); cut
  to 0.2 us: 213 s; the whole deck is 3.9 us;
- the loop's transient at tt (4.5 us): not finished after 48 minutes beside the
  sign-off run;
- a Python loop of 10^7 additions: 1.9 s.

Cause: the machine, not the decks: the same deck files run several times slower than
on the machine of the earlier run. The solver options help little: KLU saved 16 % and
KLU with bypass 31 % on the 0.05 us deck; neither is used, as neither was checked over
the corners.

Fix, in the benches (what they simulate is unchanged):
- osc_tune finds the band by a binary search over the band codes (three probes and the
  neighbour, instead of all eight), and osc_freq runs a deck once per set of arguments
  in a bench process (bench osc asked again for the points it had measured);
- a prescaler mismatch sample runs only run 1 (the lock: miscounts and the window
  margin, the specification's rows under mismatch), not the search and front runs,
  which the specification takes at the nominal corners;
- the loop's figures come from one `meas batch` call that reads its two wrdata files
  once, where eight calls read them eight times;
- time-outs: osc 45, prescaler 150, loop 150 minutes (cpfilter 15, see the note on the
  pumps bench's run time).
Result: `.ci/run` on a clean clone of 539ae00, 8 cores of this machine, eight runs at
once. Bench osc took 27 to 32 minutes a corner, with figures equal to those of the
61fce43 run at all five corners (the binary search chose the same bands). Bench
prescaler at ss took 99 minutes (tune 6, lock deck 75, search and front runs the rest),
with the 61fce43 run's figures. Each run fits its new time-out. From those times the
prescaler part alone is about 5 × 100 + 16 × 85 (mismatch samples) + 5 × 100 (the
planted fault at each corner) CPU minutes. Still open: bench loop at tt (`signoff sim`,
539ae00) did not finish within 150 minutes; its transient had run over 140 CPU
minutes, some 20 times the earlier machine's 6, more than the machine alone explains
(the prescaler's lock deck was 15 to 35 times slower, the oscillator decks far less).
Not found yet: a crawl like the one in the note on the quadrature latch is one
candidate. The whole run had not finished when this note was written.

## The run must fit CI's two hours (session of 2026-12-22)

Seen: CI of 6a3788c did not finish within its 7200 s. At the time-outs above, the whole
sign-off is about 3,000 CPU minutes on this machine (5 × osc 30, 5 × prescaler 100,
16 mismatch samples × 82, the planted fault's rerun of bench prescaler at five corners
5 × 100, and 5 × loop, over 110 each), where 8 cores for two hours give 960.

Measured (scratch decks in /tmp, one ngspice each, signoff's start-up file; not benches):
the prescaler's lock deck cut to 0.1 us at tt (band 4, vint 0.9156 V):
- as the bench runs it (trap, 16.7 ps maximum step): 106 s of analysis, 6,000 time
  points, about 4 Newton iterations a point, 3,106 equations; loading the devices is
  74 % of the time, so the cost follows the device count and the time points;
- KLU in place of the default solver: 105 s, no gain;
- device bypass (`.option bypass=1`): 82 s (−24 %); the ring's edges moved by at most
  21 ps over 100 ns against the run without it (0.02 % in frequency);
- a 33 ps maximum step: 78 s, but the ring's edges moved by 228 ps over 100 ns (0.23 %):
  not used, the benches keep 50 steps a cycle;
- the loop deck cut to 0.1 us at tt: 121 s, and 90 s with bypass (−26 %).

Changes:
- every transient deck of osclib, bench prescaler and bench loop runs with device bypass;
- bench loop's lock run ends at 4.0 us instead of 4.5: its last microsecond starts at
  3 us, where the 1 ns reference step of 2 us had settled at tt (the lock plot);
- the planted late-swallow fault is caught by design review R4's own short test
  (`make r4`: bench prescaler_r4, run 1 at S = 3 with 64 judged cycles, at tt), about
  14 minutes, in place of rerunning bench prescaler at five corners (500 CPU minutes).
  On a clean copy it gave 0 miscounts and a 255.73 ps window margin (dc8ab76);
- mismatch samples of bench prescaler run only with FALIX_SAMPLES=run (`make
  prescaler-mc`): the 16 samples are about 15 CPU-hours here, more than CI holds with
  everything else. The sign-off run leaves the two rows under mismatch failing, and
  `signoff/pending` lists them with the last figures of samples 1 to 3 at tt.
A clean-clone `.ci/run` of dc8ab76 showed the order of the runs: signoff started them in
the order of the configuration's benches, eight at once, so bench loop's five runs (about
65 CPU minutes each) would have started only when bench prescaler's (about 75) ended, some
140 minutes in all. That run was stopped after 34 minutes (bench osc had taken 29 to 32
minutes a corner, with bypass, eight runs sharing the cores). So, in 1a1953d:
- bench loop comes first in the configuration (this did not change the order: see below);
- bench prescaler's run 1 is four decks, one for each swallow value S, each from power-up
  with S fixed, and they run at once with run 2's deck (osclib's run_all): one prescaler
  run then lasts about a quarter of its lock run where cores are free, and the sign-off's
  end is not held up by it. The four decks no longer step S during a run.
Estimate after the changes: about 870 CPU minutes, some 110 minutes on 8 cores: still
close to CI's two hours.

A clean-clone `.ci/run` of 1a1953d, stopped after 63 minutes of its sign-off run:
- the order does not follow the configuration: bench osc and bench prescaler started
  first, bench loop only when their runs ended (58 minutes in). signoff seems to go by the
  specification's rows, whose order is locked;
- with the prescaler's parallel decks up to 38 ngspice runs shared the 8 cores, and bench
  osc took about 50 minutes a corner;
- run 1 of bench prescaler gave, in its own log, no wrong period at tt, ss and ff and
  window margins of 255.7 to 256.0 ps (tt), 134.7 to 135.6 (ss) and 352.7 to 353.0 (ff),
  as the single deck had (254, 134, 351);
- every prescaler run then stopped on a fault of the bench: the phase spacing window
  ended at the S = 0 deck's end, where the last ph0 rise has no following phase edges.
  Fixed in 541f783 (the window ends 8 T earlier); run on that run's tt data, the fixed
  code gives 8.98 ps over 15 ph0 cycles.
The whole run would have ended past CI's two hours: bench loop's five runs (about 65 CPU
minutes each) start only after the others. Not tried yet, each a further cut: osc decks
stop at a time set by the lowest frequency (0.3 GHz) for every band, though a fast band
needs a third of it (fewer counted cycles moved the frequency by −557 to +1300 ppm in
three decks at tt, so that is not free); osc_tune's probes could run at once; and the
loop's phase step could come earlier.

Bench prescaler at tt on 541f783 (`signoff sim signoff/falix.toml prescaler --corner tt`,
beside one loop run, so 6 ngspice runs on 8 cores): 23 minutes (about 100 before),
miscounts 0, window margin 255.71 ps, quadrature spacing 8.976 ps, search miscounts 0
(search window margin 121.92 ps at 1429.3 MHz), front lost edges 0 at 2039.1 MHz; its
eight mismatch samples at tt exited at once, as meant, and the two rows under mismatch
stayed unmeasured.
