# Whole-transistor settling runs from vpreset at the five corners

These are the runs of bench `loop_whole`, the run that `make loop` stands for, on commit
97d1388 (the cells of 529e93e: both pumps of 4 bits with their codes trimmed from the
search's first count). The deck is `falix_core` with every leaf cell on transistors,
N = 30 (P = 8, S = 2) and the 200 fF pin load. vint is held at vpreset on the band the
search keeps (the band nearest N f_ref at vpreset) for 300 ns while the bias starts, so the
loop starts with the band's own frequency error and the phase error it builds. The
reference's first edge comes at 305 ns, and at 4 µs the reference steps 1 ns later. The run
lasts 6.5 µs at a 16 ps maximum step with device bypass off. The pump codes are those the
controller takes from its count of band 4 at vpreset (`python3 -m model trim`).

Command, from the project root, on 2026-12-24 with the five runs at once and up to eight
other runs on the machine:

    signoff sim signoff/falix.toml loop_whole --corner C --samples 0 -j 1 --out build/signoff/w_C

## Results

| Corner | Band, f at vpreset against N f_ref | Codes (integral, proportional) | Settled within 100 ps (µs after the hold) | freq_error_ppm | static_phase_error_ps | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 4, −0.87 % | 9, 10 | 2.06 | 3.6 | 1.3 (fb leads) | 60.7 |
| ss | 7, −2.32 % | 15, 13 | 2.68 | 4.4 | 24.1 (fb leads) | 58.8 |
| ff | 1, −3.11 % | 4, 6 | 1.58 | 0.3 | 11.1 (fb lags) | 61.2 |
| ss_cold | 7, −4.82 % | 15, 13 | 2.78 | 4.6 | 18.2 (fb leads) | 58.4 |
| ff_hot | 2, +3.32 % | 4, 7 | 2.18 | 1.9 | 15.0 (fb lags) | 57.4 |

The loop locked at every corner from vpreset. The frequency error is fb's mean period
over the last microsecond against the reference's, and the static phase error the mean
fb − ref there. With device bypass off the frequency errors are 0.3 to 4.6 ppm, against
17.6 to 139.8 ppm with bypass on in the runs of 1fb3ad3, whose figures were floors of the
bypass's wander. The largest fb − ref after the step is 984 to 1028 ps, the step itself.

At ff_hot the bench's own settle measurement stopped the run with an error: its window
began at the end of the hold, 5 ns before the first reference edge, and fb, which runs
from the start, had an edge there with no reference edge before it. The figures of that
row come from the run's edge file with `python3 -m meas` (freq, phase, track, and settle
from half a period after the first reference edge). The window now starts there in the
bench (and gives the same settle times at the other four corners).

## Against the model

The model's response to the same 1 ns reference step, from bench loop's block decks and
fitted gains at the same corner (`signoff sim` of bench loop on 529e93e, ss_cold on
97d1388), about each run's own rest error, against the run's fb − ref over the 99 cycles
after the step (`python3 -m model step` on bench loop's model inputs with static_ps set to
the run's rest error, and the run's track from `python3 -m meas track`). The figure is the
largest difference in % of the step, as row `model_agreement` judges the settling run:

| Corner | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Model against `make loop`, % of the step | 4.8 | 5.5 | 4.1 | 5.2 | 3.7 |
| Model against the settling run (bench loop), % | 4.2 | 6.2 | 5.0 | 8.4 | 4.3 |
