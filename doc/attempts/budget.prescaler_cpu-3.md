# Bench prescaler's CPU time, attempt 3: KLU, a trim deck, shorter spares

Changed: the lock decks (and every deck that takes the oscillator library's transient
options: bench loop, loop_whole and prescaler_top) run ngspice's KLU solver in place of
its default sparse solver. On a 200 ns cut of the S = 1 lock deck at tt it cut the
analysis time from 29.4 s to 23.9 s (matrix load 19.7 to 16.5 s, factor 5.4 to 4.1 s);
over whole lock decks at tt the window margin moved by 0.2 ps and the frequency by 0.03 %.
The ring is tuned in the lock deck's own netlist by a trim deck (note on the prescaler's
lock frequency under mismatch), so each deck holds 4 spare cycles after a start allowance
of 30 ns in place of 24 spare cycles.

Not changed: 50 time points a VCO period (the plan's rule; 25 a period would have cut
the lock deck's time by a third) and the 1000 judged cycles.

Runs, this commit: `signoff sim signoff/falix.toml prescaler --corner tt --samples 3 -j 4`,
the same at ss with `--samples 2 -j 3`, and at ff_hot with `--samples 0`, side by side
with bench loop at three corners (up to eleven ngspice runs at once): 8.9 to 10.1 CPU
minutes a run, against 11.8 for the same bench at tt before the change (this machine,
beside seven of its mismatch samples). No wrong period; window margins 252.3 to 255.1 ps at tt and its
samples, 130.7 to 134.7 ps at ss and its samples. Budget: 5 CPU minutes a run.

Analysis: the four lock decks hold about 225 000 time points, 190 000 of them over the
judged cycles, at about 2.3 ms a point under load for the deck's 374 devices; the judged
cycles alone cost about 7.3 CPU minutes. The budget's 5 minutes assumed about 210
devices (the plan's time budget), which the counters (212 devices together) exceed alone.
