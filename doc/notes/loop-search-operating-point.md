# Bench loop: the search deck's operating point at ss

Seen: bench `loop` at ss (`signoff sim signoff/falix.toml loop --corner ss` on 13d892d,
the filtered vtoi and band_dac with their fast input low) stopped in the search deck:
fb made no edge in its 80 ns, so the measure of fb's edge found nothing and the run gave
no figure. In that deck the clock ck rose 220 times at about 2.7 GHz with a high level of
only 1.2 V, and ngspice's log showed that dynamic gmin stepping had failed before true
gmin stepping completed. The same deck at tt ran normally.

Cause: the deck gave the bias, pump, vtoi and band_dac nets from a separate operating
point only as `.nodeset` guesses. With the 2.3 MOhm filter resistors of vtoi and band_dac
in the circuit, the whole core's operating point at ss left those guesses and settled on
a false state, in which the ring ran at a fraction of its swing and the divider never
toggled. The same kind of false start is recorded for the prescaler decks in the note on
the oscillator's start.

Fix: the search deck holds those nets at the separate operating point's values with
`.ic`, which ngspice releases when the transient starts, as the transistor run does with
the settling run's final voltages. Bench `loop` at ss on b555847: the search deck's ring
ran at 1188.0 MHz over its last 20 ns (the osclib decks give 1188.1 MHz at vpreset on
band 7), fb rose in 74.1 ps, and vprop stayed within 1.14 mV of vref there.
