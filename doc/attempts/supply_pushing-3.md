# supply_pushing, attempt 3: vdd coupled into vtoi's filtered sink gate

Changed (in a scratch copy of 792a43c, not committed): an ideal 0.6 pF capacitor from vdd
to nbf, the filtered gate of vtoi's nmos tails (MNX's 100 units, MNS, MNP1 and MNP2), so
that above the filter's corner a rise of vdd raises what the tails take from the ring. It
adds no DC current and no noise of its own.

Run: `signoff sim signoff/falix.toml osc --corner C` on that copy.

| Corner | Pushing before (MHz/V) | Pushing (MHz/V) | Cancelled (MHz/V) |
|---|---|---|---|
| tt | +204.6 | -218.0 | 422.6 |
| ss | +199.5 | -51.0 | 250.5 |
| ss_cold | +251.3 | -105.3 | 356.6 |
| ff | +237.2 | -414.2 | 651.4 |
| ff_hot | +179.3 | -223.8 | 403.1 |

Result: the cancellation follows the tails' transconductance, which spreads 2.6:1 over
the corners where the sources' pushing spreads 1.4:1. Scaling the capacitor to meet ss
(at least 0.56 of 0.6 pF) overcancels ff (at most 0.46), so no single value meets 60 MHz/V
at every corner. Not taken.
