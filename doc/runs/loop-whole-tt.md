# Whole-transistor settling run at tt

This is the record of bench `loop_whole` at tt, the run that `make loop` stands for. The
deck is `falix_core` with every leaf cell on transistors (schematics with their wire
loads, lockdet and the divider's hold port included), N = 30 (P = 8, S = 2), both pump
codes 4 and the 200 fF pin load. The band and vint come from the oscillator's tuning at
tt. vint is held at that value for 300 ns while the bias starts from power-up, the
reference's first edge comes at 305 ns, and at 2.5 µs the reference steps 1 ns later.
The run lasts 5 µs at a 16 ps maximum step (trap, device bypass). Figures are taken over
the last microsecond from fb's edges.

Command, from the project root:

    make netlist && signoff sim signoff/falix.toml loop_whole --corner tt

The run folder is `build/signoff/falix.sim.loop_whole/spec/loop_whole/tt`.

## Results

| Run | Band, vint preset | freq_error_ppm | static_phase_error_ps | Largest fb − ref after the step | CPU time |
|---|---|---|---|---|---|
| 1 | 4, 0.9123 V (1.1994 GHz) | 31.9 (fb), 64.0 (out) | 8.1 (fb leads) | 1007 ps, no cycle slip | 44.1 min transient, 2.2 min tuning |
| 2 | 4, 0.8990 V | 7.4 (fb) | 7.1 (fb leads) | 1006 ps, no cycle slip | 39.7 min transient |
| 3 | 4, 0.8990 V | 12.0 (fb) | 5.5 (fb lags) | 990 ps | 84.1 min in all |

The loop locked in both runs. The transient took 8.8 CPU minutes a simulated
microsecond in run 1 and 7.9 in run 2, each with three to five other ngspice runs on
the machine.

In run 1 the transient ran to its end, but the script's conversion of the raw file then
stopped: ngspice refused a batch deck that held no circuit element. The figures of run 1
were measured from that run's raw file with the corrected conversion (a dummy resistor
and an operating point ahead of `load`) and the same `python3 -m meas` commands that the
script runs. Run 2 is `make loop` at commit 2f99db0 on 2026-12-23, with the corrected script from
the start. Its band and preset come from the oscillator library of that commit, so the
preset differs from run 1.

Run 3 is `make loop` on a fresh clone of 64079c6 on 2026-12-26: the filtered cells, the
controller's `boost` and `fast` sequence before the release, and the pumps whose legs follow
the code alone with cp_en holding the phase detector in reset (note on the pumps' turn-on);
pump codes 8 and 9, device bypass off. fb came within 100 ps of ref 1.855 µs after the
release. It ran beside a whole `.ci/run` (eight bench runs at once) and took 89 wall minutes;
its CPU time, 84.1 minutes, is the script's whole count. The bench prints no cycle-slip count;
none was looked for in its waveforms.
