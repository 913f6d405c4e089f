# model: the ring's current noise sets about 54 ps of jitter at ss

Seen: bench model's noise estimate at N = 30's lock point (`signoff sim
signoff/falix.toml model --corner C --samples 0 -j 1`, commit 08188c3) gives jitter_ps
53.8 at ss against the limit of 15 ps and the plan's 8 ps. By source, in ps rms from
10 kHz to 20 MHz, each an estimate:

| Source | ss | tt | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bias, through the ring's current | 44.2 | 32.0 | 22.3 | 42.6 | 26.9 |
| vtoi | 30.0 | 33.0 | 41.6 | 28.4 | 40.1 |
| band_dac | 4.1 | 2.4 | 0.8 | 3.5 | 1.5 |
| the ring's own devices (thermal, ISF) | 3.1 | 2.5 | 2.1 | 2.2 | 3.3 |
| R_P, through vtoi's proportional pair | 1.1 | 1.1 | 1.2 | 0.9 | 1.3 |
| integral pump | 2.8 | 2.4 | 2.1 | 2.8 | 2.2 |
| proportional pump | 2.4 | 2.3 | 2.1 | 2.8 | 2.0 |
| all together (`jitter_ps`) | 53.8 | 46.2 | 47.4 | 51.5 | 48.5 |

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

The decks' own floors and checks:

| Corner | Largest quiet step (rad) | Median kick step (rad) | 10 fC over 5 fC, per charge | Γ_rms | q_max (fC) |
|---|---|---|---|---|---|
| ss | 6.8e-5 | 1.5e-2 | 0.950 | 0.641 | 104.0 |
| tt | 2.0e-4 | 1.2e-2 | 0.972 | 0.644 | 99.9 |
| ff | 1.9e-4 | 1.0e-2 | 1.054 | 0.576 | 93.8 |
| ss_cold | 1.7e-3 | 1.4e-2 | 0.911 | 0.684 | 117.1 |
| ff_hot | 2.4e-3 | 2.0e-2 | 1.064 | 0.625 | 88.6 |

At ss_cold and ff_hot the quiet edges still settle after 20 cycles in a way that a line
does not follow, so the floor there is only 8 times below the median step. The row is
judged at ss, where it is 226 times below. The band step that sets df/dI comes from two oscillator runs at
the bench's step of about 14 ps. A design deck at a 10 ps step ran band 6 at the ss point
0.4 MHz faster, which moves df/dI by about 1 %.

A first form of the kick rule took each step against one period fitted to the edges
before the first kick, and repeated only the first kick's phase at twice the charge. At ff
(commit 31d8c2c) the 10 fC kick then gave 1.72 times the step per charge of the 5 fC kick,
and the quiet edges scattered by 6e-4 rad about their line. Two causes: the ring's period
was still growing by about 0.02 ps a cycle after 15 cycles, which biased every step, and
the first kick sat at θ = 0.28, where Γ crosses zero, so its small step made the ratio
meaningless. Lines through the last three edges before each kick and before the next one,
compared halfway between them, cancel such a drift, and a second pair a quarter period
later gives a ratio clear of the zero crossing.
