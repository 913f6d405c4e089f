# Divider decks: ideal sources stood in for the bias cell

Seen: the lock, trim and search decks of benches prescaler and prescaler_top fed vtoi and
band_dac from an ideal vref source and two ideal current sinks. Their values came from a
separate operating-point deck of the bias cell with the oscillator as its load. No ideal
source may stand in for one of the IP's analog blocks, and the bias cell is one of them.

Fix: the decks hold the bias cell itself with en at vdd, so its vref and its reference
currents feed vtoi and band_dac as in the core. Its two pump reference outputs, which have
no load in these decks, each sink from a 0 V source on vdd, as in the oscillator decks.
The separate operating-point deck is gone.

## Cost

The bias cell adds 53 devices to the deck. Two scratch copies of the S = 0 lock deck at
tt, cut to 200 ns and run side by side, took:

| Deck (tt, 200 ns) | CPU time |
|---|---|
| with the bias cell | 139.9 s |
| with the ideal sources at the default solver's operating point | 127.5 s |

The ratio is 1.10. Whole runs of bench prescaler are listed in the README's results.

## Operating point with KLU

The lock decks run on KLU. On the same scratch deck, an `op` with KLU (no `.ic`) and one
with the default solver reached different points:

| Node or branch | KLU | Default solver |
|---|---|---|
| vref | 0.893 V | 0.905 V |
| each reference current into bias | 3.30 mA | 38.1 uA |
| vring | 1.58 V | 1.42 V |
| Vosc (vco supply) | 48.8 mA | 2.0 mA |
| Vdd | 88.4 mA | 0.16 mA |

The transient starts from the KLU point, which draws 88 mA from vdd. In bench prescaler at
tt the ring then ran from 26.8 ns, and the four lock decks ran at 1197.6 to 1197.8 MHz
against the trim deck's 1197.68 MHz. Whether this point is the cause of the ring's late
start (note on the prescaler's lock frequency under mismatch, "The ring's start") was not
checked.
