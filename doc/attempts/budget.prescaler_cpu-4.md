# Bench prescaler's CPU time, attempt 4: one lock deck from one started ring

Changed: the four lock decks, each started from its own operating point with a 30 ns
start allowance and a 24-cycle entry, became one lock deck. The ring starts once, and the
divider is loaded with S = 1, 2, 3 and 0 in turn through its hold port, each value judged
over 250 prescaler cycles from the first fb rise after the release (note on the benches
prescaler and prescaler_top). The deck is 3.57 µs long at tt against 3.82 µs for the four
decks, and its operating point is solved once instead of four times. Each swallow value is
measured from its own slice of the deck's data.

Not changed: the 1000 judged cycles, the trim deck, the step of T/25, the bias cell in the
deck and the quadrature tail after S = 0.

Runs: `signoff sim signoff/falix.toml prescaler --corner C --samples 0` (C = tt, ss, ff,
ss_cold, ff_hot) and `--corner tt --samples 2 -j 1`, beside other work on the machine (load
average 4.5 to 7.3). Every ring started by 0.4 to 0.7 ns.

| Run | Commit | cpu_min | Four lock decks, this machine (fcfd5ac) | Four lock decks, clean-clone CI run of 4c749b9 (eight at once) |
|---|---|---|---|---|
| tt | 2b0968d | 7.49 | 9.52 | 9.47 |
| tt | 5a765e9 | 6.93 | 9.52 | 9.47 |
| ff | 6e53557 | 12.44 | not run | 15.45 |
| ss | edfbc36 | 6.98 | not run | 9.20 |
| ff_hot | db86107 | 7.80 | not run | 9.23 |
| ss_cold | db86107 | 7.44 | not run | 9.16 |
| tt sample 1 | 5a765e9 | 7.48 | not run | 9.81 |
| tt sample 2 | 5a765e9 | 7.30 | not run | 9.06 |

Budget: 5 CPU minutes a run.

Figures, one lock deck against four (the tt row before is this machine's run of fcfd5ac,
the others the clean-clone CI run of 4c749b9). No run had a wrong period.

| Run | window_margin_ps | t_path_max_ps | f_lock_mhz, f_lock_max_mhz | f_tune_mhz | quad_spacing_err_ps | quad_period_sigma_ps |
|---|---|---|---|---|---|---|
| tt, one deck | 248.96 | 435.69 | 1197.50, 1197.95 | 1198.10 | 7.87 | 1.29 |
| tt, four decks | 249.17 | 435.48 | 1196.96, 1197.66 | 1198.10 | 7.82 | 2.11 |
| ff, one deck | 346.67 | 338.67 | 1196.54, 1197.91 | 1197.12 | 10.77 | 2.14 |
| ff, four decks | 345.31 | 340.03 | 1196.46, 1198.81 | 1197.12 | 9.93 | 1.40 |
| ss, one deck | 129.83 | 553.48 | 1199.57, 1200.01 | 1200.04 | 12.78 | 1.82 |
| ss, four decks | 129.61 | 553.70 | 1199.61, 1200.05 | 1200.04 | 12.69 | 1.86 |
| ff_hot, one deck | 319.98 | 362.89 | 1199.35, 1200.16 | 1200.68 | 7.44 | 2.11 |
| ff_hot, four decks | 319.66 | 363.20 | 1199.41, 1200.21 | 1200.68 | 7.59 | 2.25 |
| ss_cold, one deck | 116.39 | 564.89 | 1202.25, 1202.95 | 1202.95 | 16.87 | 1.66 |
| ss_cold, four decks | 115.74 | 565.55 | 1202.38, 1203.18 | 1202.95 | 17.59 | 2.04 |
| tt sample 1, one deck | 244.06 | 437.38 | 1201.34, 1202.21 | 1202.74 | 16.56 | 1.58 |
| tt sample 1, four decks | 243.64 | 437.80 | 1201.75, 1202.34 | 1202.74 | 15.72 | 1.95 |
| tt sample 2, one deck | 244.08 | 438.47 | 1200.57, 1201.34 | 1201.13 | 6.91 | 1.58 |
| tt sample 2, four decks | 244.60 | 437.95 | 1200.86, 1201.24 | 1201.13 | 7.07 | 1.65 |

The trim decks are unchanged, so f_tune_mhz is the same. The quadrature tail's figures
move because S = 0 now follows S = 3: the pointer rests on another phase (select code 2
at tt against 3 in the S = 0 deck of four), which changes the divider's load pattern on
ck. At tt that pattern's standard deviation over 28 periods before the tail was 1.33 ps
against 2.03 ps, and it is most of quad_period_sigma_ps. In the four decks the resting
phase was set by the counters' power-up state.

Analysis: the four decks' starts, entries and spares held about 0.26 µs of the 3.82 µs, and
their four operating points (with failed gmin stepping at most corners) a further part of
the time, so the cut is larger than the 7 % of simulated time. The judged cycles alone still
take about 3.2 µs at 25 points a VCO period. The other cut that the review names, decks for
the mismatch samples that hold only what mismatch moves, is not made: the ring's current
would come from an ideal source that the trim sets in place of vint, which changes what
f_tune_mhz reports for a sample.
