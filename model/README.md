# model: phase-domain model of the FALIX loop

The loop is linear in phase. The PFD and a pump of current I give I/2π amperes a
radian of phase error, the proportional pump drives R_P ∥ C_P at vprop, the
integral pump drives C_I at vint, and vtoi turns K_I·v_int + K_P·(v_prop − v_ref)
into frequency. With K in Hz/V (2πK rad/s/V), N the division ratio and the PFD's
sampling taken as a delay of half a reference period, the open-loop gain is

    G(s) = [(I_P/2π)·Z_P(s)·2πK_P + (I_I/2π)·2πK_I/(s·C_I)] · (1/s) · (1/N) · e^(−s·T_ref/2)
         = (K_P·I_P·Z_P(s) + K_I·I_I/(s·C_I)) / (s·N) · e^(−s·T_ref/2),   Z_P = R_P/(1 + s·R_P·C_P)

and the output phase over the reference phase is H = N·G/(1 + G).

| Figure | Definition |
|---|---|
| crossover f_c | \|G\| = 1 |
| phase margin | 180° + arg G(f_c) |
| −3 dB bandwidth | the first frequency where \|H\|/N falls below 1/√2; G has a double pole at DC, so \|H\| → N at low frequency, and peaking below it is allowed |
| zero | ω_z = K_I·I_I / (K_P·I_P·R_P·C_I + K_I·I_I·R_P·C_P), the exact zero of G |
| peaking | the largest \|H\|/N in dB |

Both pumps take the code of `model/codes.py`: I = I_unit·(8 + code) with
8 + code = floor((N + 1)/2), so code 2 at N = 20 and code 7 at N = 29 and 30.
`python3 -m model codes` prints it for the benches.

## Bench inputs

`python3 -m model sweep FILE [--write CASES]` reads the block measurements that
bench model writes, one record a line (`#` starts a comment), and prints its
figures as `name = number` lines. Any missing, repeated, unknown or non-numeric
record ends it with `model: error:` on stderr and exit 1.

| Record | Values |
|---|---|
| `f_ref_hz` | reference frequency |
| `window_v` | control window, low and high (V) |
| `vpreset_v`, `vref_v` | the bias cell's vpreset and vref (V) |
| `dvprop_v` | the step of vprop − vref in the osc rows (V) |
| `filter` | R_P (Ω), C_P (F), C_I (F) with vtoi's inputs |
| `osc` | band, vint (V), vprop − vref (±dvprop, V), frequency (Hz) |
| `pump` | code, vout (V), integral up, integral dn, proportional up, proportional dn (A) |

Every band is measured on one vint grid from the window's low edge to its high
edge. f(vint) is the mean of the two vprop steps, K_P their difference over
2·dvprop, and K_I the slope of a cubic spline through f(vint). For each N the
locked band is the one the search keeps: of the bands whose range over the
window holds N·f_ref, the one nearest N·f_ref at vpreset. The sweep evaluates
that band at every vint of the grid, with the integral pump's mean current at
vout = vint and the proportional pump's at vref.

| Printed figure | Meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz` | lowest and highest −3 dB bandwidth over N = 20…30 and the grid |
| `pm_min_deg` | lowest phase margin |
| `fc_min_mhz`, `fc_max_mhz` | lowest and highest crossover |
| `zero_min_khz` | lowest zero |
| `peaking_max_db` | largest peaking |
| `bw_min_n`, `bw_min_band`, `bw_max_n`, `bw_max_band`, `pm_min_n`, `pm_min_band` | N and band of those worst cases |

Every figure is an estimate of the model, and stderr says so. Stderr also
gives each band's gains and, for each N, the loop at its lock point.

## Reference step

`python3 -m model step INPUTS TRACK [--write FILE]` compares the model with bench
loop's settling run after its 1 ns reference step. The model is the sampled loop of
the same blocks: at each reference edge the pumps put I·e_k on their nodes (e_k =
fb − ref), C_I keeps its share and C_P's decays through R_P, and the VCO's excess
cycles over the next period move fb by θ/(N·f_ref):

    v_I += I_I·e_k/C_I,   v_P += I_P·e_k/C_P
    θ_k = K_I·v_I·T + K_P·v_P·R_P·C_P·(1 − e^(−T/R_P·C_P)),   v_P ·= e^(−T/R_P·C_P)
    e_(k+1) = e_k − θ_k/(N·f_ref),   e_0 = −step

For a fast reference this tends to the step response of 1/(1 + G) without the delay.
TRACK is the settling run's fb − ref at each fb edge from the step on (`time_s
fb_minus_ref_ps`, one edge a reference period). INPUTS holds the run's lock point:

| Record | Values |
|---|---|
| `f_ref_hz`, `n`, `code` | reference, division ratio, both pumps' code |
| `k_int`, `k_prop` | the settling run's oscillator gains at its settled vint (Hz/V) |
| `vint_v`, `vref_v` | where the integral and the proportional pump's currents are taken |
| `filter` | R_P (Ω), C_P (F), C_I (F) with vtoi's inputs |
| `static_ps`, `step_ps` | fb − ref at rest before the comparison, and the step |
| `pump` | as in bench model's inputs, at `code` |

`model_error_pct` is the largest difference between the track less `static_ps` and
the model over every cycle of the track, in % of the step.

## Tests

    python3 -m pytest -q model/tests

They hold a type-2 loop solved by hand, the plan's loops, the input reader, the
oscillator fit, the band choice and the worst-case picks to known answers, and the
reference step against a geometric proportional decay and the continuous type-2
response, under- and overdamped.
