# Closing the loop: behavioural first, then one block at a time

Bench `loop_swap` (the whole-transistor loop deck with `FALIX_BEHAVIOURAL` naming the
blocks taken from `spice/behav/`), tt, N = 30, 1.2 GHz. In every run the oscillator's
band and vint come from the transistor oscillator (osclib), so the behavioural vco starts
some 80 MHz off and acquires. Figures over the last microsecond of a 4.5 µs run; the
runs whose bench stopped on the phase window (see the note on the loop bench's phase
window) were read from the same run's edges with `python3 -m meas phase` and `freq`.
That deck is now `benches/loop_whole.tcl`, and its option `-behavioural {pfd cp_int ...}`
takes the stand-ins in the same way; the runs below were made before that change.

| Transistors in | Result | freq_error_ppm | static_phase_error_ps |
|---|---|---|---|
| none (all behavioural) | locked | 8.5 | 5.9 |
| pfd | locked | 5.7 | 7.3 |
| cp_int | locked (first try crashed ngspice: note on the behavioural loop) | 13.2 | 43.3 |
| cp_prop | locked | 2.5 | 2.0 |
| loop_filter | locked | 4.0 | 5.2 |
| bias | locked | 6.0 | 5.3 |
| vmon | locked | 8.2 | 4.8 |
| divider (first cut) | failed: fb locked to ref but out at 1.280 GHz, a divide by 32 | 66680 | 14.5 |
| divider (cells of commit 501ae73) | see below | | |
| everything (first try) | failed: out at 1.64 GHz, vint at the rail | 365228 | 127 |
| everything | locked | 1.9 | 6.7 |

Failed swaps:
- divider, first cut: the swallow counter never swallowed (its load came too late
  for pout's fall), so N was 4P = 32. Cause and fix in the note on the swallow
  counter's missed load; the divider's own bench showed the same.
- everything, first try: the bias cell's vref, the far end of R_P, could not take the
  proportional pump's current; at the operating point a dn pulse held vprop and vref
  near 0.1 V, vtoi's proportional pair left its range and the ring ran at 1.64 GHz
  with vint at the bottom rail. Fix: vref from an OTA loop with a follower pair that
  sources and sinks (note on the bias cell's vref). The same first try also ran out
  of memory (every node of the loop saved over 4.5 µs, 3 GB); the loop deck now
  saves only the vectors it measures.
