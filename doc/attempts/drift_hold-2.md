# drift_hold, attempt 2: wider integral span in vtoi

Changed: in `vtoi`, RI from 8.5 to 7.0 um long (W = 2 um), the common gate's tail I0x from
70 to 100 units and the output source IC from 81 to 109 units, so the common gate keeps its
current at the top of the window and the base current IC - I0x falls from 11 to 9 units.
RP went from 8 to 5.5 um long, which brings K_P back to its value before attempt 1 (see
the note on vtoi's proportional gain). The ring is that of attempt 1.

Why: after attempt 1 the margin at ss was 0.27 %, set by band 7 (the 1.2 GHz band there),
whose reach to the window's top was 13.18 %. K_I at ss was 367 MHz/V, 0.31 of f a volt,
against 0.37 in the frequency plan. A DC sweep of vtoi with bias (design deck, iout held at
1.15 V, ss) gave 127 uA from vint 0.85 to 1.25 V with RI 8.5 um and 153 uA with RI 7.0 um
and the tails 30 units higher, with no fall of the slope at the window's top at ss or at
ss_cold (iout at 1.25 V).

Run: bench `osc`, `signoff sim signoff/falix.toml osc --corner tt,ss_cold,ff_hot,ss,ff -j 2`.

| corner | drift_pct | reach_low_pct | reach_high_pct | reach_margin_pct | over all bands | kvco_int_mhz_per_v |
|---|---|---|---|---|---|---|
| tt | 0.91 | 21.32 | 19.30 | 7.29 | 4.68 | 616.7 |
| ss_cold | 1.86 | 20.19 | 19.54 | 6.58 | 6.58 | 538.4 |
| ff_hot | 2.15 | 24.98 | 20.42 | 7.17 | 0.21 | 662.2 |
| ss | 2.05 | 16.06 | 14.42 | 1.27 | 1.27 | 443.5 |
| ff | 1.76 | 31.27 | 28.19 | 15.33 | 5.72 | 843.0 |

"Over all bands" is the margin with the reach taken over all eight bands instead of the
bands that serve 0.8 to 1.2 GHz. The other rows held: fmin_mhz 731.69 at ff_hot (limit
800), fmax_mhz 1352.6 at ss (limit 1200), overlap_min_pct 26.34 at ff_hot (limit 1).

An intermediate step with IC at 111 units and RP at 8 um gave a margin of 0.73 % at ss and
fmin_mhz 761.13 at ff_hot, so the base current was cut by 2 units.

What it costs: osc_power_mw at tt went from 3.50 to 4.00. K_I at ss is 0.3696 of f a volt
(443.5 MHz/V at 1.2 GHz) against the plan's 0.37.
