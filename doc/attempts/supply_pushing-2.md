# supply_pushing, attempt 2: a sink from vring that follows vdd through a resistor

Changed (in a scratch copy of 792a43c, not committed): three devices added beside vtoi in
the oscillator, a res_high_po of W = 1, L = 10 (4.3 kOhm) from vdd into an nmos diode
(16/2), mirrored 1:1 by an nmos (16/2) that sinks from vring. The sink's current is
(vdd - Vgs) / (R + 1/gm), so it rises with vdd at about 1/(R + 1/gm) and takes from the
ring what the sources' output conductance adds (R45: vtoi's MPC and band_dac's legs give
most of the ring's 160 to 280 uA/V). A first cut with the mirror at 1:4 took 720 uA and
stopped the ring at band 0 (bench osc at ss and ss_cold, no edges counted).

Run: `signoff sim signoff/falix.toml osc --corner C` on the 1:1 copy.

| Corner | Pushing before (MHz/V, CI run of 792a43c) | Pushing (MHz/V) | fmax (MHz) | fmin (MHz) |
|---|---|---|---|---|
| tt | +204.6 | -15.1 | 1445.1 (1685.4 before) | 196.6 |
| ss | +199.5 | +27.4 | 1208.7 (1389.7 before) | 248.8 |
| ss_cold | +251.3 | +17.7 | 1219.4 (1434.2 before) | 186.9 |
| ff | +237.2 | -61.8 | 1784.9 (2112.6 before) | 142.4 |

Result: the pushing falls from about 200 to within 62 MHz/V at the four corners run, ff
overcancelled by 1.8 MHz/V. The sink's DC current (about 150 uA of the ring's 730 uA at
ss) takes the ring's top down to 1208.7 MHz at ss against range_high's 1200. Next: MPC
enlarged by the sink's current and R lengthened so the cancellation falls between ss's
need and ff's (attempt 4).
