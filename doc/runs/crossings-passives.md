# Blocks at the crossings of passives against devices

The kit sets its resistor and capacitor corner apart from the devices' process corner.
The specification's corners move the passives with the devices (slow devices with high
resistors and capacitors, fast devices with low ones), so no CI corner crosses them.
`signoff/crossings.toml` includes the project's configuration, with every row and bench,
and adds two corners of its own. It is not in CI's list, and you run it by hand.

| Corner | Devices | vdd, V | Temperature, °C | Resistors and capacitors | CI corner it differs from |
|---|---|---|---|---|---|
| ss_passives_low | ss | 1.71 | 125 | low | ss (high) |
| ff_passives_high | ff | 1.89 | −40 | high | ff (low) |

Each crossing differs from its CI corner in the resistors and capacitors alone, so the
two columns of a corner pair below show what the passives do. The cells and benches are
those of 4c749b9, unchanged up to fcfd5ac.

Commands, from the project root, on 2026-12-25, one run at a time beside other runs on the
machine, each once with CORNER = ss_passives_low and once with ff_passives_high, on fcfd5ac
with `signoff/crossings.toml` as committed before this record:

    signoff sim signoff/crossings.toml lockdet --corner CORNER --samples 0 -j 1
    signoff sim signoff/crossings.toml osc --corner CORNER --samples 0 -j 1
    signoff sim signoff/crossings.toml startup --corner CORNER --samples 0 -j 1
    signoff sim signoff/crossings.toml cpfilter --corner CORNER --samples 0 -j 1
    signoff sim signoff/crossings.toml prescaler_top --corner CORNER --samples 0 -j 1
    signoff sim signoff/crossings.toml model --corner CORNER --samples 0 -j 1

Bench prescaler, the longest of the divider's two, was not run. Every run ended without
an error.

## Results

The CI columns are from the clean-clone `.ci/run` of 4c749b9, as in the README.

| Bench | Row | Limit | ss_passives_low | ss (CI) | ff_passives_high | ff (CI) |
|---|---|---|---|---|---|---|
| lockdet | `lockdet_window`, ns | 0.7 to 1.4 | 0.771 | 1.09 | 1.278 | 0.90 |
| osc | `range_low`, MHz | ≤ 800 | 635.9 | 527 | 501.1 | 617 |
| osc | `range_high`, MHz | ≥ 1200 | 1628 | 1390 | 1749 | 2113 |
| osc | `band_overlap`, % | ≥ 1 | 29.4 | 30.7 | 41.8 | 40.4 |
| osc | `drift_hold`, % | ≥ 0 | 5.2 | 3.3 | 10.0 | 16.4 |
| osc | `supply_pushing`, MHz/V | ≤ 60 | **200.4** | 199.5 | **248.2** | 237.2 |
| startup | `out_duty`, % | 45 to 55 | 47.9 | 47.7 | 49.2 | 49.5 |
| startup | `out_swing`, V | ≥ 1.54 | 1.64 | 1.65 | 1.92 | 1.92 |
| startup | `osc_start`, ratio | ≤ 1.5 | 1.07 | 1.05 | 1.25 | 1.28 |
| startup | `osc_settle`, ns | ≥ 0 | 203.2 | 193.3 | 240.8 | 98.5 |
| startup | `vring_hold`, % | ≥ 50 | 78.1 | 78.0 | 88.6 | 89.9 |
| cpfilter | `vprop_pole`, MHz | ≥ 10.4 | 28.4 | 16.8 | 18.0 | not a corner of the row |
| prescaler_top | `divider_search_count` | 0 | 0 | 0 | 0 | 0 |
| prescaler_top | `divider_headroom` | 0 | 0 | 0 | 0 | 0 |
| model | `bandwidth_low`, MHz | ≥ 1.3 | 1.439 | 1.42 | 1.827 | 1.88 |
| model | `bandwidth_high`, MHz | ≤ 3.0 | 2.159 | 2.05 | 2.697 | 2.71 |
| model | `phase_margin`, ° | ≥ 55 | 57.0 | 62.1 | 65.6 | 60.9 |
| model | `lock_time`, µs | ≤ 8 | 6.68 | 7.05 | 7.28 | 6.78 |
| model | `jitter`, ps (stretch 12) | ≤ 15 | 7.70 | 7.64 | 7.42 | 7.88 |

`--corner` runs every row of a bench at the named corner, so `vprop_pole` and `jitter`,
whose rows name fewer corners, were judged at both crossings too.

## What misses

One row misses at both crossings, `supply_pushing`, as it does at every CI corner:
200.4 MHz/V at ss_passives_low and 248.2 MHz/V at ff_passives_high against 60, which is
140.4 and 188.2 MHz/V over the limit (3.3 and 4.1 times it). The numerical floor printed
beside it was 0.27 and 0.41 MHz/V. The passives move it by +0.5 % and +4.6 % against
its CI corner, so the crossings add nothing to the cause already on the open list.

Every other row is met. The passives move these the most:

- `lockdet_window` is 0.771 ns at ss_passives_low, 71 ps above its floor and 29 % under
  its 1.09 ns at ss, and 1.278 ns at ff_passives_high, 122 ps under its ceiling. The
  ramp's resistor sets the window and follows the resistor corner, while the trip point
  follows the devices (note on the lock detector's window). These are the narrowest and
  the widest window of every corner and crossing run so far, and they equal the hand runs
  of the same cases in that note.
- `phase_margin` is 57.0° at ss_passives_low (N = 30, band 4), 2.0° above its limit and
  5.1° under its figure at ss, and lower than at every CI corner (58.6° at ff_hot the
  lowest there).
- prescaler_top's search deck meets `divider_search_count` at ss_passives_low with
  8.4 ps of window margin (`search_window_margin_ps`), against 135.1 ps at ss and 87.8 ps
  at ff in the CI run. Low resistors and capacitors speed the ring (band 7 at vpreset
  1414.6 MHz against 1199.4 MHz at ss), while the divider's logic is still ss devices
  at 125 °C. No row judges this margin under mismatch: `swallow_window`'s samples run bench
  prescaler at 1.2 GHz, at tt and ss only. At ff_passives_high the margin is 207.3 ps.

Against the plan's budgets, which gate nothing, the phase margin at ss_passives_low is
further under the plan's 60° than at any CI corner, and the lowest zero, 233.1 kHz at
ff_passives_high, is under the plan's 300 kHz and a little under the 236.6 kHz at ss. The
bandwidth, 1.439 to 2.159 MHz at ss_passives_low and 1.827 to 2.697 MHz at
ff_passives_high, leaves the plan's 1.5 to 2.6 MHz at both, by less than at ss (1.42) and
ff (2.71). The integral pump's offset at ff_passives_high is −27.0 ps at code 9, −43.6 ps
at code 4 and −91.6 ps at code 0 with vint at vdd − 0.40 V (budget 15 ps), inside the worst
on the open list (85.7 ps at code 4 and 130.6 ps at code 0, at ss_cold).

The CPU minutes a run, one run at a time: lockdet 0.45 and 0.53, osc 2.06 and 2.40,
startup 3.05 and 3.61, cpfilter 7.12 and 10.38, prescaler_top 2.46 and 3.07, model 8.01 and
11.22 (ss_passives_low first).
