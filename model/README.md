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
2·dvprop, and K_I the slope of a cubic spline through f(vint). For each N the
locked band is the one the search keeps: of the bands whose range over the
window holds N·f_ref, the one nearest N·f_ref at vpreset. The sweep evaluates
that band at every vint of the grid and at each count the first probe can read
(floor(M·f4/(N·f_ref)) and one either side), with the codes of that count, the integral
pump's mean current at vout = vint and the proportional pump's at vref.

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

## Cold start

`python3 -m model coldstart INPUTS [--tw-ns UP DN] [--write CASES]` runs the loop and
the controller in time from the enable to the lock flag and prints `lock_time_us`.
The controller's parameters are read from `rtl/falix_pkg.sv` (`--package` names
another file); a parameter that is missing or not a decimal integer ends the run.
INPUTS is bench model's file, which may also hold these records:

| Record | Values |
|---|---|
| `t_err_ns` | lockdet's window as phase errors between the pfd's pins, fb late and fb early (ns) |
| `pfd_reset_s` | the PFD's reset width (s) |

Without `t_err_ns` you give the window with `--tw-ns`, from bench lockdet's
`t_err_up_ns` and `t_err_dn_ns`; without either the run ends with an error. Without
`pfd_reset_s` the PFD's pulses are the phase error alone.

The reference edges fall at t = k·T_ref, and the enable comes just after edge 0. The
controller acts on each edge as the RTL does: two edges of reset synchroniser, one in
RESET, BIAS_CYCLES in BIAS, then the search. It holds the divider, loads the first band
and releases hold after HOLD_CYCLES, and each probe waits SETTLE_CYCLES and counts fb over
COUNT_M cycles. The probe order and the end rule are those of the controller's band search.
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
through R_P. Each current is taken at its pump's output voltage. The ring's phase advances by

    f = f_band(vint) + K_P(vint)·x

with vint linear, x exponential and f_band to second order in vint over each step, and
the divider gives an fb edge every N ring cycles. lockdet flags a cycle when up or dn
stays high longer than its window plus the reset width, counted from the later of the
pulse's start and the end of lockdet's clear (2 ns after ref falls). The controller reads
that judgement two edges later. The flag rises at the end of a count window that reads
M ± LOCK_COUNTS when the last LOCK_OK_CYCLES cycles passed and vint lay inside the control
window two edges before. Otherwise ACQUIRE_WINDOWS windows without lock start the search
again, and the RETRY_MAX-th retry ends in FAIL.

vint is held within 0.3 V of the control window, where the band curves are extended
linearly, because the inputs carry no pump compliance. vprop has no clamp.

The run covers N = 20…30 and eight positions of the targets within a band step. The
whole band table (f, K_I and K_P) is scaled by 1 + d, with d = s·(j − 4)/8 for
j = 0…7, where s is the geometric mean of the band step at vpreset. A case that has
no lock flag 20 µs after the enable is reported with its reason on stderr and sets
`lock_time_us` to 20. Stderr also gives, for each N, the slowest case's probes, codes,
band, searches, the start of ACQUIRE, the start of the final run of clean cycles and the
lock flag, then the worst case and the lock time at N = 30 with d = 0. Every figure is an
estimate of the model. `--write` gives every case a line.

## Tests

    python3 -m pytest -q model/tests

They hold a type-2 loop solved by hand, the plan's loops, the input reader, the
oscillator fit, the band choice and the worst-case picks to known answers, and the
reference step against a geometric proportional decay and the continuous type-2
response, under- and overdamped. The cold start's tests hold the search to the RTL's
edges counted by hand, a loop at rest to the lock rule's edge count, a small phase error
to the reference-step model, and a comb out of reach to a case that never locks.
