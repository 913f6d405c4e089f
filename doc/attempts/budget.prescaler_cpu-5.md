# Bench prescaler's CPU time, attempt 5: the mismatch samples' decks

Changed: a mismatch sample's run (signoff sets SIGNOFF_SEED) builds only what the rows
divider_count_mismatch and swallow_window judge (note on the benches prescaler and
prescaler_top). Its lock deck ends 8 VCO periods after S = 0's span, without the
bypass-off quadrature tail (63 ns at tt), and its trim decks hold the ring, its loads and
the prescaler without the counters. On the first trim deck of tt sample 1, run alone
from the same netlist, that cut ngspice's time from 25 s to 10 s, and the ring ran at
1222.76 against 1222.25 MHz. The corner runs' decks are unchanged.

Not changed: the 1000 judged cycles of S = 0 to 3, which the specification asks for under
mismatch as at every corner, the ring's start, the 24-cycle entry of the counters, which
have no reset, the start allowance, the spans' spares and the step of T/25.

Runs: `signoff sim signoff/falix.toml prescaler --corner C --samples 3` at tt (`-j 3`
before, `-j 1` after) and ss (`-j 2`) on 06a9377 (before) and 67f5269 (after), up to
three runs at once beside other work on the machine (load average 2 to 8). The corner
runs' figures are the same to the last printed digit before and after.

| Run | cpu_min before | cpu_min after | Trim decks before, s | Trim decks after, s | Lock deck before, s | Lock deck after, s |
|---|---|---|---|---|---|---|
| tt | 7.60 | 7.74 | 28 | 31 | 399 | 400 |
| tt sample 1 | 8.84 | 8.05 | 73 (3 decks) | 29 (3 decks) | 417 | 414 |
| tt sample 2 | 8.12 | 7.98 | 46 | 19 | 400 | 423 |
| tt sample 3 | 8.17 | 7.71 | 51 | 22 | 394 | 395 |
| ss | 7.19 | 8.06 | 42 | 42 | 363 | 412 |
| ss sample 1 | 7.49 | 7.46 | 39 | 18 | 377 | 394 |
| ss sample 2 | 8.11 | 6.90 | 49 | 19 | 401 | 358 |
| ss sample 3 | 8.04 | 6.71 | 46 | 20 | 402 | 350 |

The deck times are wall times from the run folders' log files, each run on one core. The
same corner decks took 7.19 and 8.06 CPU minutes in two runs at ss, so a single run's
cpu_min moves by about 10 % with the machine's load. Run side by side on 06a9377 and
67f5269 (`--corner tt --samples 2 -j 1`, two runs at once), tt sample 1 took 9.66 and
8.01 CPU minutes, the tt corner 7.98 and 8.19, and tt sample 2 8.25 and
7.85. Every figure of those runs but cpu_min repeated the runs above exactly.

Figures before and after (window margin in ps, lock frequencies in MHz). No run had a
wrong period.

| Run | window_margin_ps | t_path_max_ps | f_lock_mhz, f_lock_max_mhz |
|---|---|---|---|
| tt sample 1 | 243.43, 243.30 | 439.17, 438.80 | 1200.95, 1201.60; 1201.17, 1201.78 |
| tt sample 2 | 244.06, 244.96 | 438.32, 437.80 | 1200.20, 1200.92; 1199.67, 1200.24 |
| tt sample 3 | 250.86, 250.67 | 433.70, 433.96 | 1198.19, 1198.60; 1197.86, 1199.02 |
| ss sample 1 | 125.66, 124.90 | 558.07, 556.99 | 1199.78, 1200.37; 1200.98, 1201.59 |
| ss sample 2 | 125.83, 125.02 | 557.31, 558.23 | 1199.54, 1200.49; 1200.50, 1201.04 |
| ss sample 3 | 131.97, 131.44 | 551.26, 551.30 | 1199.63, 1200.40; 1200.37, 1201.05 |

The trim decks without the counters run the ring about 0.04 % faster, so each sample's
trim ends at another point inside its 0.4 % tolerance and the lock frequency moves by up
to 0.1 %. The margins move by -0.8 to +0.9 ps with it, inside the 3.3 ps that 0.4 % of
the period allows. Over the three samples the mean less 3 sigma went from 233.75 to 234.71 ps
at tt and from 117.02 to 115.89 ps at ss.

Analysis: the trim decks are about 60 % cheaper, which saves 20 to 45 s a sample. The tail
was 1.8 % of the lock deck's time points, and its saving is inside the lock deck's run-to-run
spread. Over the six samples a run took 7.47 CPU minutes on average against 8.13, about 8 % less, and stays near a corner run's
CPU. The lock deck is about 85 % of a sample run, and its 1000 judged cycles about 89 % of
the lock deck; with the cycles that the specification fixes, no part that can be left
out brings a sample run to half a corner run.
