# Prescaler bench: lock frequency under mismatch

Seen: in the CI run of ebf8b60, the mismatch samples of bench prescaler ran their lock
decks at 1180 to 1235 MHz at tt and 1178 to 1227 MHz at ss (`f_lock_mhz`), although the
tuning put the ring at 1200 to 1202 MHz (`f_tune_mhz`) in every sample. The window
margins follow the frequency: 227 ps at 1235 MHz and 269 ps at 1180 MHz at tt. At the
nominal corners the two frequencies agree within 0.4 %.

Cause, confirmed by decks of the lock netlist at tt samples 1 to 3: each sample keeps its
seed, but a device's mismatch draw depends on the deck it is in. The tuning decks hold the
bias cell and vmon, while the lock decks take vref and the reference currents as ideal
sources, so the ring, vtoi and band_dac of the lock deck carry other draws. The ratio of
the lock netlist's frequency to the tuning decks' held within 0.2 % from band to band in
one sample (0.977 to 0.978 in sample 1, 0.982 to 0.984 in sample 2, 1.026 to 1.028 in
sample 3), and the four lock decks of one sample agreed within 0.05 %.

Fix: the bench tunes the ring in the lock deck's own netlist. A trim deck (the S = 0 lock
deck, 45 ns and 160 VCO periods) measures the ring at osc_tune's point; where it is more
than 0.4 % off 1.2 GHz, osc_tune is asked for the target divided by the measured ratio.
Every lock deck's own frequency must then lie within 1 % of 1.2 GHz, or the run fails.
With `signoff sim signoff/falix.toml prescaler --corner tt --samples 3` the lock decks of
samples 1 to 3 ran at 1197.5 to 1200.7 MHz, against 1174.6, 1180.2 and 1234.8 MHz in the
CI run of c0768cd, and their window margins moved from 270.3, 268.8 and 227.3 ps to 252.1
to 252.4 ps.

## The ring's start

Seen while building the trim deck: on some starts (at tt, ss and ff_hot, with the bench's
start state on two ring nodes, with the oscillator bench's on six, and with none) the
ring's supply node vring falls from about 1.5 V at the operating point to a few tens of
mV within a nanosecond. It then charges only slowly, the ring stands still for about
24 ns, and it runs up to 4 % fast while vring settles over about 100 periods. Which start
a deck takes changes with small differences between decks. The first trim decks measured
that settling as a frequency error of up to 4 %.

Fix in the bench: the trim deck takes the ring's period over its last two divider
patterns (56 periods) and compares it with the two before; where they differ by more than
0.3 %, the trim deck runs again with 400 periods. Settled, the period still wanders by up
to 0.15 % at ff_hot. Each lock deck's length allows the ring's start at 30 ns at least.
Why vring charges so slowly after the collapse is not known yet; the loop's cold start
in the phase-domain model and the controller's first band probe are where it would show.

## Two faults of the bench that it exposed

Seen: in the same run, samples 6, 7 and 8 at ss gave 82, 191 and 1 wrong prescaler
periods with no wrong divider period, and two decks (ss sample 5, S = 0, and tt sample 1,
S = 1) ended one fb period short.

Cause: the wrong periods were counted against ckb. The bench chose the clock from the
first 40 pout rises after the ring's start, while the ring was still settling, and never
checked ckb. Over the judged cycles pout rose 0.43 to 0.49 T after a ck rise (the
selected phase moves it), so within 0.07 T of a ckb rise, where a count flips. Counted
against ck, the same data give the right pattern in every deck. The short decks ran 1.9 %
below the tuned frequency, more than the 16 spare cycles held after the ring's start.

Fix: the bench takes, of ck and ckb, the clock whose rises lie farthest from every judged
rise of pout (and of fb). The CI run of c0768cd stopped the planted late-swallow fault's
runs with an error where neither clock lay 0.1 T from all rises, so the fault went
uncaught; the bench now notes that case and counts on, and on that run's data the fault
gives 124 wrong periods at tt and 126 at ss. The decks
held 24 spare cycles then (since the trim, 4 after a start allowance of 30 ns). Judged again with the new choice, the data of the 21 prescaler runs (five corners and 16 samples)
of that CI run gave no wrong period; the two short decks still ended short, since their
length was set when they ran.

## The retuned point taken from the ratio

Seen: in the clean-clone CI run of 80e6173, bench prescaler at tt sample 1 stopped on its
check that each lock deck's ring starts within 0.5 % of the trim deck: the four lock
decks ran +0.41 to +0.51 % from 1201.57 MHz. The trim deck had measured 1235.01 MHz at
band 4 against the oscillator decks' 1200.56 MHz (ratio 1.02870), osc_tune was asked again
and gave band 3, and 1201.57 MHz was the ratio's prediction for band 3, never measured.
The four lock decks agreed with each other within 0.1 %; so the ratio had moved by 0.46 %
from band 4 to band 3, against the 0.2 % the samples above had shown. Holding the
filters' bypass closed through the divider decks (c1732b7) did not change it (+0.53 %).

Fix: after each new tuning a trim deck measures the new point, up to three tunings, and
the lock decks are checked against the last measured frequency. With `signoff sim
signoff/falix.toml prescaler --corner tt --samples 2` on the bench that this note came with, sample 1 took three
trim decks (1223.0, 1207.7 and 1202.7 MHz), and every lock deck of the run started within
0.09 % of its trim deck; divider_count_mismatch and swallow_window were met (no wrong
period, window margin 242.1 ps as mean less 3 sigma of the two samples).
