# Blocks at the crossings of the specification's ranges

The specification asks for each block's shortest bench once, outside CI, at the crossings
its ranges allow: slow and cold, fast and hot at low supply, and passives against
transistors. Slow and cold is a CI corner (ss_cold: ss devices, 1.71 V, −40 °C, resistors
and capacitors high), so every row is judged there in each CI run. These runs cover fast
and hot at low supply: the ff_hot corner (ff devices, 125 °C, resistors and capacitors low)
at 1.71 V in place of 1.89 V, through `signoff sim`'s `--at vdd=1.71`. The cells are those
of 529e93e, unchanged up to e08462c.

Commands, from the project root, on 2026-12-24 beside other runs on the machine:

    signoff sim signoff/falix.toml lockdet --corner ff_hot --at vdd=1.71 --samples 0 -j 1          # 97d1388
    signoff sim signoff/falix.toml osc --corner ff_hot --at vdd=1.71 --samples 0 -j 1              # e08462c
    signoff sim signoff/falix.toml startup --corner ff_hot --at vdd=1.71 --samples 0 -j 1          # e08462c
    signoff sim signoff/falix.toml prescaler_top --corner ff_hot --at vdd=1.71 --samples 0 -j 1    # 3f91744
    signoff sim signoff/falix.toml model --corner ff_hot --at vdd=1.71 --samples 0 -j 1            # 3f91744

## Results

| Bench | Row | Limit | ff_hot at 1.71 V | ff_hot at 1.89 V (CI corner) |
|---|---|---|---|---|
| lockdet | `lockdet_window`, ns | 0.7 to 1.4 | 0.824 | 0.84 |
| osc | `range_low`, MHz | ≤ 800 | 692.7 | 687 |
| osc | `range_high`, MHz | ≥ 1200 | 1758 | 1873 |
| osc | `band_overlap`, % | ≥ 1 | 29.2 | 29.8 |
| osc | `drift_hold`, % | ≥ 0 | 7.0 | 10.2 |
| startup | `out_duty`, % | 45 to 55 | 52.3 | 52.8 |
| startup | `out_swing`, V | ≥ 1.54 | 1.705 | 1.89 |
| startup | `osc_start`, periods | ≤ 2 | 1.00 | 1.00 |
| prescaler_top | `divider_search_count` | 0 | 0 | 0 |
| prescaler_top | `divider_headroom` | 0 | 0 | 0 |
| model | `bandwidth_low`, MHz | ≥ 1.3 | 1.333 | 1.480 |
| model | `bandwidth_high`, MHz | ≤ 3.0 | 1.991 | 2.255 |
| model | `phase_margin`, ° | ≥ 55 | 55.9 | 59.6 |
| model | `lock_time`, µs | ≤ 8 | 7.05 | 7.05 |

Every row is met at the crossing. The right-hand column is from the runs named in the
README. The model's margins are thin there: at 1.71 V the ring is faster at band 4 and
vpreset (1330 MHz, a count of 35 at N = 30), so the trim takes lower codes, and the lowest
bandwidth, 1.333 MHz, falls at N = 23 (count 47, codes 0 and 3) at the top of the control
window, 2.5 % above its limit. The lowest margin, 55.9°, falls at N = 30 (count 35, codes 6
and 7) on band 2.

Not run: passives against transistors (ss devices with low resistors and capacitors, ff
devices with high ones). `--at` sets parameters of the deck, not the kit's resistor and
capacitor corner (`--at res=low` made `.param res=low`, which ngspice refused), and the
configuration's corners are the locked specification's. Those crossings need corners of
their own in a configuration outside CI; they stay on the open list.
