# Loop bandwidth above its limit with the first pump currents

Seen: bench `model` (`signoff sim signoff/falix.toml model --corner C` at cf82ccf, the
cells of 626ecec) gave these estimates over N = 20 to 30 and the locked band's vint grid
over the control window:

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg | fc_min_mhz | fc_max_mhz | zero_min_khz |
|---|---|---|---|---|---|---|
| tt | 3.373 | 5.366 | 58.26 | 2.070 | 2.921 | 563.5 |
| ss | 2.159 | 3.449 | 60.71 | 1.409 | 2.073 | 440.2 |
| ff | 5.324 | 7.358 | 53.77 | 2.952 | 3.692 | 763.2 |
| ss_cold | 2.728 | 3.840 | 60.76 | 1.736 | 2.260 | 442.9 |
| ff_hot | 3.736 | 5.616 | 55.87 | 2.241 | 3.045 | 743.2 |

The highest bandwidth is 3.4 to 7.4 MHz against the 3.0 MHz limit at every corner, and
the margin falls to 53.8° at ff against 55°.

Cause: both pumps run at the code of N (code 7 at N = 29 and 30), and today's cells give
I_unit · (8 + code) with I_unit about 0.76 µA (cp_int) and 3.8 µA (cp_prop) at tt from
the bias cell. At N = 30 that is 11.5 and 57 µA, where the loop was planned with about 5
and 36 µA. The bandwidth then follows K_P, which at the lock point of N = 30 is
314 MHz/V at ss and 645 MHz/V at ff, and which falls by about a fifth across a band from
the window's low edge to its high edge (band 0 at tt: 587 to 470 MHz/V). The highest
bandwidth lies at N = 21 (8 + code = 11, the largest I/N) at the window's low edge.

Check against the design review (R20): with 10 and 50 µA at N = 30 and this bench's K,
R_P, C_P and C_I, the model gives 3.23 MHz at tt at the lock point (review: 3.3), 3.55 to
4.40 MHz at ff over the window (review: 3.9 to 4.5), 2.71 to 3.48 MHz and a 54.5° margin
at ff_hot (review: 3.0 to 3.3 MHz, 54 to 55°) and 3.16 MHz at ss_cold (review: 3.1). At
ss the model gives 61.0°, not the 54 to 55° that the review states for ss or ff_hot.

Fix: the pump currents of the design review's R19 and R20 (about 5 and 36 µA at N = 30)
and a K_P/f spread of at most 1.5:1 or pump codes trimmed from a measured gain (R33).
Neither is in these cells yet, so bandwidth_high and phase_margin stay open.
