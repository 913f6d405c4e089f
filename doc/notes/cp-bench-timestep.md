# cpfilter bench: "timestep too small" on a reference falling edge

Seen: cpfilter, tt, the transient deck with `.tran 1p ... 0 4p`: ngspice stopped at
39.5 ns (the second falling edge of ref and fb) with a time step of 5e-24 s, naming a
different node on each try (vmp#branch, vint#branch, vfb#branch). It did the same with
gear, and with the edges moved off round times.
Cause: a time point landing next to the PWL breakpoint with the 4 ps step.
Fix: maximum step 3 ps (finer than the T/200 of the 1.2 GHz output the conventions ask
for at most); the deck runs at all five corners.
