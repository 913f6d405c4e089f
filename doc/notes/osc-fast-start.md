# Filtered gates: the fast start left the ring off its settled frequency

The mirror gates of vtoi (pbf, nbf) and band_dac (pbf) sit behind filters with a corner
near 5 kHz. `fast` closes a bypass across each filter resistor from bias_en, and the
gates must have settled when it opens, because from then on they hold what they have for
about 20 µs. The search counts the ring in that time, so a gate held a few mV off shifts
every count. Bench startup prints the difference as `release_offset_pct`: the run's final
frequency, after the release, against the band's frequency in the oscillator decks at the
same vint, where every gate is at its DC point.

## What was seen

With vtoi's mirrors at L = 2 µm (W doubled, for their flicker) the gates carry about 30 pF
at pbf and 33 pF at nbf, four times the gate area of the 1 µm mirrors. They slew at the
40 µA of the reference, so with `fast` released at 0.7 µs the ring settled at 631 ns at
tt and 683 ns at ss, and at ss it was held 2.1 % fast because pbf had not come down
(`signoff sim signoff/falix.toml startup` on 2430cd8, with the bench's fixed
0.7 µs).

A boost was added: while `fast` is high, bias sinks four times vtoi's and band_dac's
reference currents into diode banks four times larger, so the diode levels stay where
they are and the gates slew four times faster. With the boost ending at the bypass's
opening and `fast` at 0.4 µs, the release left the ring 3.6 % slow at tt (bench startup on
a tree between 2430cd8 and c654966, not committed). A design deck of that start at tt
(bench startup's deck with pbf, nbf, vrf and band_dac's pbf saved) showed two causes:

- MPNF, the boost's feed of vtoi's nmos diode, had its gate on pbf. When its drain switch
  opened, its drain rose to vdd and its channel charge kicked pbf up by 6 mV.
- During the boost the diode node ibias sat 2.4 mV above its level at the normal current,
  and pbf lagged ibias by another 1.6 mV through the bypass.

With MPNF's gate moved (c654966) the ring was still held 3.4 % slow at ss.

## Fix

- MPNF's gate moved to ibias, which equals pbf while the bypass is closed.
- The boost has its own sequencer output, `boost`, which falls BOOST_CYCLES (14, 350 ns)
  after bias_en, while `fast` falls FAST_CYCLES (24, 600 ns) after it. The gates settle
  back at the normal currents through the closed bypass before they are held.
- With that alone the ring was held 0.83 % fast at tt and 1.20 % at ss (bench startup on
  970e40f): ibias was still
  settling through the 2 µm bypass switches at the release, and fell 2.5 mV within 20 ns
  once pbf's capacitance was cut off. The bypass switches of vtoi's pbf and nbf and of
  band_dac's pbf are now 8 µm wide.

## Result

Bench startup (`signoff sim signoff/falix.toml startup --corner C`) on the 8 µm switches
(618fed3):

| Corner | settle_ns | settle_margin_ns | release step | release offset |
|---|---|---|---|---|
| tt | 475.5 | 224.5 | +0.35 % | +0.67 % |
| ss | 506.7 | 193.3 | +0.12 % | +0.33 % |

The release step is the switches' own charge. The offset stays inside the reach budget's
search error, and it is not judged by a row.
