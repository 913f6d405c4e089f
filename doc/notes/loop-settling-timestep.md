# Bench loop: the settling run's maximum time step

In the settling run the oscillator and the divider are behavioural, so nothing forces
ngspice to take steps of a few ps except the PFD, the pumps and the edges of ref and fb.
Between those events the step grows to its maximum, and that maximum sets both the run
time and how well the pumps' charge and fb's edges are resolved.

The same deck (tt, band 4, the oscillator fit of one bench run) was run at three maximum
steps. Figures over the last microsecond and the first cycles after the 1 ns reference
step at 2.5 µs:

| Maximum step | Time points | Static phase error | Reference spur | fb − ref, cycles 1 to 6 after the step |
|---|---|---|---|---|
| 50 ps | 103 538 | 7.8 ps | −44.0 dBc | −990, −724, −481, −278, −131, −23 ps |
| 100 ps | 55 839 | 11.5 ps | −45.8 dBc | −975, −721, −480, −296, −169, −72 ps |
| 400 ps | 21 552 | 9.2 ps | −44.2 dBc | −1138, −576, −255, 8, 92, 145 ps |

At 400 ps the step response is wrong by up to 260 ps, so that step is not used. The
bench runs at 100 ps, where the run takes about 2 CPU minutes. Against 50 ps it differs
by 3.7 ps in the static error, 1.8 dB in the spur and at most 49 ps in the step response,
which you should allow for when you compare the model with the phase-step response
(`loop_phase_step.txt` in the run folder).
