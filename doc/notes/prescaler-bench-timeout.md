# Bench prescaler: past its 15-minute limit on a loaded machine

Seen: with the bias cell and the quadrature tail in its decks (commit f59bfb1), bench
prescaler at tt and at ss (`signoff sim signoff/falix.toml prescaler --corner tt
--samples 0`) ran past the bench's 15-minute limit and failed as not measured. Both were
in their last lock deck. The machine held eight to nine busy ngspice runs on its 8 cores
at the time (load average 7.8 to 9).

Cause: the limit counts wall time, and the bench's CPU time is close to it. Run again
with the limit raised to 30 minutes in a scratch copy of the configuration (the bench and
the circuit unchanged), under the same load:

| Corner | CPU minutes | Wall minutes |
|---|---|---|
| tt | 13.67 | 14.5 |
| ss | 12.91 | 13.5 |
| ff | 15.00 | 15.8 |
| ss_cold | 15.31 | 16.1 |
| ff_hot | 14.48 | 15.5 |

Three of the five would have failed at 15 minutes. The same tt run, repeated beside two
mismatch samples, took 15.58 CPU minutes, and the samples 14.07 to 15.87, so the CPU time
itself moves by 15 % with the machine's load. The same bench without the tail and
without the bias cell took 9.3 to 11.7 CPU minutes in a CI run, where each run has a core
of its own. The bias cell costs about 10 % (note on the bias cell in the divider decks);
the rest of the rise from those CI figures was not separated from the machine's load.

Fix: none in the bench. The bench's `minutes` in the sign-off configuration needs room
over its CPU time, or the lock decks need fewer time points (record budget.prescaler_cpu-3
gives their count).
