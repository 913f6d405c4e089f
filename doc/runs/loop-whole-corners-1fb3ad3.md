# Whole-transistor settling runs at the five corners

These are the runs of bench `loop_whole`, the run that `make loop` stands for, on the
cells of commit 1fb3ad3 (pumps at the plan's currents, code 7 at N = 30, the fb driver,
the resized outbuf). The deck is `falix_core` with every leaf cell on transistors,
N = 30 (P = 8, S = 2) and the 200 fF pin load. vint is held at the oscillator's tuned
value for 300 ns while the bias starts, the reference's first edge comes at 305 ns, and
at 2.5 µs the reference steps 1 ns later. The run lasts 5 µs at a 16 ps maximum step
with device bypass on. The runs start from the tuned vint, not from vpreset on the
searched band (review R28).

Command, from the project root, on 2026-12-23 with five runs at once and two to three
other ngspice runs on the machine:

    make netlist && signoff sim signoff/falix.toml loop_whole --corner tt,ss,ff,ss_cold,ff_hot -j 5

## Results

| Corner | Band, vint preset | freq_error_ppm | static_phase_error_ps | Largest fb − ref | CPU minutes |
|---|---|---|---|---|---|
| tt | 4, 0.9172 V | 42.5 | 0.7 (fb leads) | 966 ps | 31.4 |
| ss | 7, 0.9224 V | 20.8 | 30.5 (fb leads) | 2349 ps | 29.7 |
| ff | 1, 0.9905 V | 17.6 | 20.6 (fb lags) | 958 ps | 30.6 |
| ss_cold | 7, 0.9586 V | 139.8 | 35.1 (fb leads) | 625 ps | 30.7 |
| ff_hot | 2, 0.8908 V | 35.9 | 13.4 (fb lags) | 1017 ps | 30.7 |

The loop locked at every corner. fb − ref, paired edge by edge from the run's edge file,
settles within about 2 µs of the start at every corner and stays bounded after the
step. Over the last microsecond its mean is −0.3 (tt), −31.2 (ss), 19.9 (ff), −35.6
(ss_cold) and 13.7 ps (ff_hot), and its linear drift is at most 74 ps/µs (ff_hot), that
is 74 ppm. The printed freq_error_ppm comes from fb's mean period over those 40 periods,
and the 106 to 212 ps peak-to-peak wander of fb − ref over the same window (device
bypass is on, review R25) puts a floor of 100 to 200 ppm under it. So 139.8 ppm at
ss_cold is a floor, not a drift. At ss the largest fb − ref, 2349 ps, falls in the
acquisition from the preset, before 1.5 µs. None of these runs is judged by a row.
Comparing them with the model's reference step (`model_error_pct`) is not done yet.
