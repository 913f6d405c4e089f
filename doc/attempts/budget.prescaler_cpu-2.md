# Bench prescaler's CPU time, attempt 2: lean counters, bias as ideal sources

Changed: swallow_ctr's count side became a 3-bit thermometer of dynamic flops (176 to 112
devices), program_ctr a preset ripple counter with a cover detect (158 to 100), and the
lock decks take vref and the two reference currents from the bias cell's operating point
(45 devices fewer). The deck went from 541 devices to 374. The notes on the swallow
counter's cost, the program counter and the sign-off run time give the details.

Runs: the sign-off run in `.ci/run` on a clean clone of ebf8b60 (six bench runs at once):
10.8 to 12.3 CPU minutes a run over the five corners and 16 mismatch samples, no wrong
period once the bench's count clock was corrected (note on the lock frequency under
mismatch). Budget: 5 CPU minutes a run. The pointer side of swallow_ctr (68 devices) and
the front now set most of the cost of a time point.
