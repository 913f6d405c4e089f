# model: the ring's current noise sets about 54 ps of jitter at ss

Seen: bench model's noise estimate (`signoff sim signoff/falix.toml model --corner C
--samples 0 -j 1`) at N = 30's lock point gives jitter_ps 53.8 at ss (commit 93cfb25)
and 46.2 at tt (commit a4bc624), against the limit of 15 ps at ss and the plan's 8 ps. By
source, in ps rms from 10 kHz to 20 MHz (each an estimate):

| Source | ss | tt |
|---|---|---|
| bias, through the ring's current | 44.2 | 32.0 |
| vtoi | 30.0 | 33.0 |
| band_dac | 4.1 | 2.4 |
| the ring's own devices (thermal, ISF) | 3.1 | 2.7 |
| R_P, through vtoi's proportional pair | 1.1 | 1.1 |
| integral pump | 2.8 | 2.4 |
| proportional pump | 2.4 | 2.3 |
| all together | 53.8 | 46.2 |

Cause: the current into the ring carries 2.6e-10 A/√Hz at 1 MHz at ss (bias 2.1e-10,
vtoi 1.6e-10, band_dac 2.1e-11) and stays near that level up to 10 MHz, above the loop's
crossover of 1.15 MHz, so the loop removes little of it. With the ring's df/dI of
1.14 MHz/µA the VCO reaches −73.4 dBc/Hz at 1 MHz free-running and −74.4 dBc/Hz inside
the loop, where the loop's peaking adds to it. This is the case that review R21 describes:
the ring's current is the difference of two mirrors whose gates carry bias's noise
unfiltered.

Fix: not in these cells. The filtered vtoi and band_dac of the vco_noise attempts gave
3.45e-11 A/√Hz at 1 MHz at ss in bench osc, 7.6 times less, and were not landed because
they missed osc_start. Scaling the ring current's part of this estimate by that ratio
would give about 7 ps at ss, a hand figure that no run has made: the filtered cells'
spectrum falls with frequency in a different way, so bench model must be run on them.

The decks' own floors, at ss: the kicks' quiet edges scatter by 5.9e-5 rad about their
line against a median step of 1.4e-2 rad (4.3e-4 against 9.9e-3 at tt), and the kick of
twice the charge gives 0.974 of the step per charge (0.953 at tt). The band step that sets
df/dI comes from two oscillator runs at the bench's step of about 14 ps. A design deck at
a 10 ps step ran band 6 at the same point 0.4 MHz faster, which moves df/dI by about 1 %.
