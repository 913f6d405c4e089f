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

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so
the jitter is an estimate from small-signal noise at bias points and from the ring's
simulated phase sensitivity. Bench model runs its noise decks (`benches/noise.tcl`)
at the lock point of N = 30, on the band the search keeps and at the vint where that
band runs at 30·f_ref, and then

    python3 -m model noise INPUTS --n 30 --noise RECORDS --wave WAVE [--plot PNG]

Without `--noise` it prints the lock point (`lock N band vint code_I code_P`), which
the bench reads before it runs the decks.

| Deck | What it gives |
|---|---|
| ring current | `.noise` of bias, vtoi, band_dac and loop_filter with the ring replaced by a source that holds vring at its running voltage (vint held, vprop returned to vref through R_P): the current noise into the ring from 1 kHz to 100 MHz, summed by block from ngspice's device contributions. The ring's current at a neighbouring band, vring held, gives band_dac's unit current. |
| pumps | `.noise` of cp_int and cp_prop at their codes with up and dn both asserted, outputs held at vint and vref; a transient of the PFD on aligned edges gives the reset width in which both are on. |
| kicks | one transient of the oscillator at the lock point (200 points a cycle, bypass off): 20 quiet cycles, then 24 trapezoidal charge kicks of 5 fC (14 ps) into the ring node op1, five cycles apart and spread evenly over the period, and two of 10 fC that repeat the phases of the first kick and of the kick a quarter period later. The file holds v(op1) and g_m and g_ds of every transistor that drains op1. |

The model reads these records:

| Record | Values |
|---|---|
| `lock` | N, band, vint (V); it must match the lock point of INPUTS |
| `f0_hz`, `temp_c` | the ring at the lock point, the corner's temperature |
| `reset_s` | the PFD's reset width |
| `ring_nodes` | nodes of the ring alike in their noise (six; op0's start-up capacitor of 1 µm × 1 µm is ignored) |
| `linearity_kicks`, `kick_span_s` | two pairs of kicks, each a 5 fC kick and the 10 fC kick at its phase; a kick's length with its ramps |
| `bias_in`, `vtoi_in`, `dac_in`, `rp_in` | f (Hz), current noise into the ring (A²/Hz) from bias, vtoi, band_dac and R_P |
| `pump_int_in`, `pump_prop_in` | f (Hz), each pump's output current noise while on (A²/Hz) |
| `ring_point` | band, frequency (Hz), current into the ring (A), at the lock point's vint, twice |
| `kick` | centre (s), charge (C) |

### Equations

Phase noise is the single-sided spectrum S_φ(f) = 2·L(f) in rad²/Hz. With s = j2πf
and G the open-loop gain of the loop at the lock point:

| Source | S_φ at the output |
|---|---|
| ring current, by block | K²·S_i / f² · \|1/(1 + G)\|², K = df/dI = band step / band_dac's unit current |
| ring devices | 2·L_d · \|1/(1 + G)\|², L_d = n_nodes·⟨(Γ/q_max)²·S_d⟩ / (2·(2πf)²) |
| integral pump | \|2π·K_I / (s²·C_I)\|² · d·S_i · \|1/(1 + G)\|² |
| proportional pump | \|2π·K_P·Z_P(s) / s\|² · d·S_i · \|1/(1 + G)\|² |

d = reset width / T_ref is the fraction of the reference period in which both pumps
are on. R_P's noise reaches the ring through vtoi's proportional pair, so it is taken
from the ring current's deck, where vprop returns to vref through R_P and C_P. The
ring's devices are taken with the thermal expression S_d = 4kT·γ·(g_m + g_ds), γ = 1,
at each point of one cycle before the first kick, which is the cyclostationary form
of the Hajimiri–Lee estimate: g_m carries the noise in saturation and g_ds, near
g_d0, in triode. Their flicker noise is not in the estimate.

Each kick's phase step comes from the rising crossings of op1 at mid-swing. A line is
fitted to the last three crossings before the kick and another to the last three before
the next kick, and the step is the second less the first at the crossing index halfway
between them, so a period that still drifts linearly (the ring settles by about 0.02 ps
a cycle after 15 cycles at ff) cancels. An earlier edge is a positive step. The floor is
the largest step that the same rule finds between two groups of crossings a kick's
spacing apart, over the later two thirds of the crossings before the first kick. Γ(θ)/q_max is that step over the kick's charge. For
Γ itself, q_max is the node's capacitance (the charge over the node's change across
the kick, less the same change a period earlier) times the node's swing. The rms and
mean over the cycle weight each kick by half the phase gaps to its neighbours.

The jitter integrates S_φ from 10 kHz to 20 MHz on 2000 logarithmic points:

    σ_t = √(∫ S_φ df) / (2π·f0) = √(2·∫ L df) / (2π·f0)

| Printed figure | Meaning |
|---|---|
| `jitter_ps` | every source together |
| `jitter_vco_ps` | bias, vtoi, band_dac and the ring's devices |
| `jitter_pumps_rp_ps` | both pumps and R_P |
| `jitter_ring_devices_ps` | the ring's own devices |
| `isf_gamma_rms` | Γ_rms of the kicked node |
| `isf_linearity` | the step per charge of the 10 fC kick over that of the 5 fC kick at its phase, for the pair whose 5 fC kick moved the phase more (the other may sit where Γ crosses zero) |

Stderr gives the jitter of each source, the phase noise at 100 kHz, 1 MHz and 10 MHz,
the kicks' numerical floor (the quiet edges' rms about their line) and each figure
labelled an estimate. `--plot` writes L(f) by source (`doc/plots/phase_noise_ss.png`
comes from bench model's files at ss, the run named in the note on the jitter estimate).

## Tests

    python3 -m pytest -q model/tests

They hold a type-2 loop solved by hand, the plan's loops, the input reader, the
oscillator fit, the band choice and the worst-case picks to known answers, and the
reference step against a geometric proportional decay and the continuous type-2
response, under- and overdamped. `test_noise.py` holds white frequency and phase noise to
their integrated jitter, a sinusoidal ISF built from synthetic kicked edges (Γ_rms =
1/√2), the sign and the charge scaling of a step, the node capacitance from a known step,
the loop's noise transfers far below and far above f_c, 4kTγg, and missing or garbled
records, edges and wave files.
