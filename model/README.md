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

Both pumps are 4-bit DACs, I = I_unit·(6 + code). The controller takes their codes from the
search's first count C4 of fb at band 4 with vint at vpreset over M = 32 reference cycles
(`model/codes.py`, `trim_codes`):

    units_P = 15·(M/C4)^1.2,   units_I = 14·(M/C4)^2.1,   code = units − 6, clamped to 0…15

M/C4 = N·f_ref/f4 is how far the target lies above the ring's frequency at a fixed current,
which tracks K/f of the ring over corners and N. With the band override the search counts
no band 4, and both codes follow N: 6 + code = ceil(N/2). `python3 -m model codes` prints
both tables and writes the controller's (`--sv`); `python3 -m model trim F4` prints each
N's counts (±1) and codes for a ring at F4, for the benches.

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
| `band4_hz` | band 4 at vpreset and vprop = vref (Hz), the ring that the first probe counts |
| `osc` | band, vint (V), vprop − vref (±dvprop, V), frequency (Hz) |
| `pump` | code, vout (V), integral up, integral dn, proportional up, proportional dn (A) |

Every band is measured on one vint grid from the window's low edge to its high
edge. f(vint) is the mean of the two vprop steps, K_P their difference over
2·dvprop, and K_I the slope of a cubic spline through f(vint). Each probe of the
search can read floor(M·f/(N·f_ref)) or one either side, with f its band at vpreset
(band 4's from `band4_hz`). For each N the sweep follows the controller's search
(`model/search.py`) through every such reading and takes every pair of first count and
band that it can end on, ties included, so a tie that keeps the farther band is in the
sweep. A kept band whose range over the window does not hold N·f_ref stops the sweep
with an error. The sweep evaluates each pair's band at every vint of the grid, with the
codes of its first count, the integral pump's mean current at vout = vint and the
proportional pump's at vref.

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
| `f_ref_hz`, `n`, `code_i`, `code_p` | reference, division ratio, the integral and the proportional pump's codes |
| `k_int`, `k_prop` | the settling run's oscillator gains at its settled vint (Hz/V) |
| `vint_v`, `vref_v` | where the integral and the proportional pump's currents are taken |
| `filter` | R_P (Ω), C_P (F), C_I (F) with vtoi's inputs |
| `static_ps`, `step_ps` | fb − ref at rest before the comparison, and the step |
| `pump` | as in bench model's inputs, at both codes |

`model_error_pct` is the largest difference between the track less `static_ps` and
the model over every cycle of the track, in % of the step.

## Cold start

`python3 -m model coldstart INPUTS [--tw-ns UP DN] [--write CASES]` runs the loop and
the controller in time from the enable to the lock flag and prints `lock_time_us`.
The controller's parameters are read from `rtl/falix_pkg.sv` (`--package` names
another file); a parameter that is missing or not a decimal integer ends the run.
INPUTS is bench model's file, which may also hold these records:

| Record | Values |
|---|---|
| `clamp` | band, vint (V), vprop − vref (V), frequency (Hz): the ring across vtoi's proportional pair's swing; required |
| `t_err_ns` | lockdet's window as phase errors between the pfd's pins, fb late and fb early (ns) |
| `pfd_reset_s` | the PFD's reset width (s) |

The sweep passes the `clamp` records over. Bench model measures them on the band nearest
30·f_ref at vpreset, at vint = vpreset, for x = −0.35 to +0.35 V in nine points, and its
pump rows reach 0.32 V past the window on the window's own 40 mV grid.

Without `t_err_ns` you give the window with `--tw-ns`, from bench lockdet's
`t_err_up_ns` and `t_err_dn_ns`; without either the run ends with an error. Without
`pfd_reset_s` the PFD's pulses are the phase error alone.

The reference edges fall at t = k·T_ref, and the enable comes just after edge 0. The
controller acts on each edge as the RTL does: two edges of reset synchroniser, one in
RESET, BIAS_CYCLES in BIAS, then the search. It holds the divider, loads the first band
and releases hold after HOLD_CYCLES, and each probe waits SETTLE_CYCLES and counts fb over
COUNT_M cycles. The probe order and the end rule are those of the controller's band search,
whose tie keeps the last band probed. The band and the codes load in the edge after the
last count, and ACQUIRE begins one edge later.
During the search vint is held at vpreset and the pumps are off, so the ring runs at the
probed band's f(vpreset). The divider keeps its phase from one probe to the next, and after
hold falls it counts two ring cycles before its first period of N, as the controller's
testbench models program_ctr. The count window reads the fb edges before the edge two
cycles back, as the Gray counter and its two flip-flops do, so the counts quantise as the
RTL's do.

Both pump codes come from the first probe's count at band BAND_FIRST through
`model.codes.trim_codes`. A code absent from the pump table takes the nearest measured
code's currents scaled by (6 + code)/(6 + measured code).

In ACQUIRE the plant runs event by event between the edges. A ref edge raises up, an fb
edge raises dn, and both high clear them after the reset width. The integral pump charges
C_I, and the proportional pump drives R_P ∥ C_P, whose voltage x = vprop − vref decays
through R_P. Each current is taken at its pump's output voltage at the step's start, from
the pump rows, which reach past the window, so the pumps' compliance acts. The ring's
phase advances by

    f = f_band(vint) + K_P(vint)·g(x),   g(x) = (f_c(x) − f_c(0)) / K_c

where f_c is the clamp rows' frequency, linear between rows and run on past the end rows
on the end segments, and K_c its slope between the rows nearest x = 0, so g(x) = x while
vtoi's proportional pair is linear and flattens where one side runs out of current. The
phase integral of g(x(t)) is taken exactly, row segment by row segment, between the times
x crosses a row. vint is linear, x exponential and f_band second order in vint over each
step, and
the divider gives an fb edge every N ring cycles. lockdet flags a cycle when up or dn
stays high longer than its window plus the reset width, counted from the later of the
pulse's start and the end of lockdet's clear (2 ns after ref falls). The controller reads
that judgement two edges later. The count window restarts on the edge where a run of
clean cycles starts, once a run. The flag rises at the end of a count window that reads
M ± LOCK_COUNTS when the last LOCK_OK_CYCLES cycles passed and vint lay inside the control
window two edges before. ACQUIRE_CYCLES edges after ACQUIRE began without lock, counted
apart from the window, the search starts again, and the RETRY_MAX-th retry ends in FAIL.

vint is held within 0.3 V of the control window, where the band curves are extended
linearly and the pump rows end.

The run covers N = 20…30 and eight positions of the targets within a band step. The
whole band table (f, K_I and K_P) is scaled by 1 + d, with d = s·(j − 4)/8 for
j = 0…7, where s is the geometric mean of the band step at vpreset. A case that has
no lock flag 20 µs after the enable is reported with its reason on stderr and sets
`lock_time_us` to 20. Stderr also gives, for each N, the slowest case's probes, codes,
band, searches, the start of ACQUIRE, the start of the final run of clean cycles and the
lock flag, then the worst case and the lock time at N = 30 with d = 0. Every figure is an
estimate of the model. `--write` gives every case a line. Beside `lock_time_us` it prints
`lock_quiet_us`, the start of the worst case's final run of clean cycles: the flag rises
one count window after it, so the two give the window in which the flag rises.

`python3 -m model forced INPUTS --n N --counts C1 C2 … [--tw-ns UP DN]` runs the cold
start at one N with the search's probes reading the given counts in turn, over the eight
positions of the band comb, and prints each case's band, codes, start of ACQUIRE, start of
the final clean run and lock flag. It puts the model at another run's own counts, band and
codes, such as the co-simulation's.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so
the jitter is an estimate from small-signal noise at bias points and from the ring's
simulated phase sensitivity. Bench model runs its noise decks (`benches/noise.tcl`)
at the lock point of N = 30, on the band nearest 30·f_ref at vpreset of those that hold
it (the band the search keeps when its counts do not tie) and at the vint where that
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
response, under- and overdamped. The cold start's tests hold the search to the RTL's
edges counted by hand, a loop at rest to the lock rule's edge count, a small phase error
to the reference-step model, and a comb out of reach to a case that never locks. The
clamp's exact integral is held to the closed form on linear rows and to a 400 000-point
trapezoid on saturating ones, its faults raise, a linear clamp leaves a start unchanged,
and a saturating one slows the settling of a large step.
`test_noise.py` holds white frequency and phase noise to
their integrated jitter, a sinusoidal ISF built from synthetic kicked edges (Γ_rms =
1/√2), the sign and the charge scaling of a step, the node capacitance from a known step,
the loop's noise transfers far below and far above f_c, 4kTγg, and missing or garbled
records, edges and wave files.
