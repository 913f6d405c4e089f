# Oscillator: band 0 too fast at ff_hot, half-span short at ss and ff_hot

Seen: bench `osc` on the first oscillator cut (commit 92d9d7a), each corner with
`signoff sim signoff/dev-osc.toml osc --corner C`:

| corner | fmin_mhz | fmax_mhz | halfspan_min_pct |
|---|---|---|---|
| ff_hot | 879.72 | 1993.5 | 11.442 |
| ss | 595.26 | 1366 | 12.161 |

fmin_mhz is held to at most 800 (row range_low); the half-span budget is 13%
(architecture, 'Frequency plan and loop budget').

Cause: the oscillator's frequency spreads about 2:1 over the corners at band 0 (ss_cold
440 MHz, ff_hot 880 MHz in the same runs). The ring's current is vdd/2 over res_high_po:
0.80 (ss) to 1.26 (ff) of tt; the regular-Vt ring runs faster hot at a fixed current.
The base current left band 0 too high for ff_hot. At ss the top of the control window
was compressed: vtoi's common-gate tail (I0x, 55 units) came close to the largest
(vint - s2)/RI, so the gain fell near vdd - 0.45 V.

Fix: vtoi base current down (IC 75 -> 81 units with I0x 55 -> 70 units: IC - I0x from 20
to 11 units of 10 uA), RI 10 -> 8.5 um (gain up 18%), band_dac unit 5 -> 6 units. Result,
same bench, commit 781a3cb: fmin_mhz 734.04 (ff_hot) and halfspan_min_pct 13.255
(ff_hot), 14.3 (ss); every corner in range with overlap_min_pct 25.4 or more.

What it costs: the gain at 1.2 GHz is about 610 MHz/V on vint at tt (the plan's is about
350 MHz/V), and the steps are 5 to 12% (smaller at the top bands), since one fixed vtoi
gain must give 13% half-span at the top band of the fastest corner.
