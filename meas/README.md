# meas: measurement code of the FALIX benches

    python3 -m meas SUBCOMMAND FILE... [options]

Prints figures as `name = number` lines on stdout and nothing else. When a figure
cannot be measured (missing file or column, too few edges, a window outside the
data, NaN) it prints nothing on stdout, a message starting `meas: error:` on stderr,
and exits 1; wrong arguments exit 2. It never prints a default value.

## Input

ngspice `wrdata` files, written as

    set wr_singlescale
    set wr_vecnames
    set numdgt=12
    wrdata FILE v(a) v(b) i(vdd) ...

One header line of names, the first `time`, then one row of numbers per time
point. Without `numdgt` ngspice writes 8 digits (0.01 ps of resolution at 1 µs).
Several files of one run may be given: their columns are merged by name, each
column keeping the time axis of its own file; a name in two files is refused.
A column is found by its exact name (any case); failing that, `v(x)` finds `x`
and `x` finds `v(x)`, `i(x)` finds `x#branch` and back.

## Common options

| Option | Meaning |
|---|---|
| `--level V` | crossing level in V (vdd/2 of the corner, given by the bench) |
| `--t0 S`, `--t1 S` | measurement window in s; where optional, the whole column |

Edges are crossings of `--level` found by linear interpolation between samples;
rising unless stated.

## Subcommands

| Subcommand | Arguments | Figures |
|---|---|---|
| `edges` | `--sig COL --level V [--falling] [--t0 --t1]` | `edges`: count of crossings in the window |
| `freq` | `--sig COL --level V --t0 --t1 [--f-target HZ]` | `freq_hz` = (n − 1)/(t_last − t_first) over the rising edges in the window; with a target `freq_error_ppm` (absolute) and `freq_error_ppm_signed` (positive: fast) |
| `duty` | `--sig COL --level V --t0 --t1` | `duty_pct`: mean of high time over period, every full period in the window |
| `phase` | `--ref COL --fb COL --level V --t0 --t1` | `static_phase_error_ps` (absolute) and `phase_error_ps_signed` (positive: fb lags): mean over the fb edges in the window of fb − nearest ref edge, before or after; every such fb edge must lie within the span of the ref edges |
| `spur` | `--sig COL --level V --f-ref HZ --t0 --t1` | `ref_spur_dbc` at f_ref, `ref_spur_2_dbc` at 2 f_ref (information) |
| `power` | `--i COL (--v COL \| --v-value V) --t0 --t1` | `power_mw`: mean of −v·i over the window, trapezoid rule, ends interpolated (a delivering ngspice source has negative current) |
| `divider` | `--ck COL --out COL --level V --pattern L,L,... --periods N [--skip K] [--t0 S]` | `miscounts`: output periods whose length differs from the cyclic pattern, over N periods after the first K; `periods` = N |
| `window` | `--ph COL,... --sel COL,... --codes C,... --level V (--period S \| --ck COL) [--guard S] [--t0 --t1]` | `window_margin_ps`: smallest margin over the select changes; `swallows`: their count |
| `track` | `--ref COL --fb COL --level V --t0 --t1 [--write FILE]` | `phase_error_max_ps`: largest absolute fb − nearest ref edge over the fb edges in the window (a cycle slip reaches half a reference period); `fb_edges`; with `--write` the track itself (fb edge time in s, fb − ref in ps), for the phase-step response |
| `pmspur` | `--phase COL --unit cycles\|rad --f-ref HZ --t0 --t1` | `ref_spur_dbc`, `ref_spur_2_dbc` from an oscillator's excess phase waveform (below) |
| `counts` | `--ck COL --fb COL --level V --n N --periods K --t0 --t1` | `count_errors`: fb periods in the window that do not hold exactly N rising `--ck` edges, plus the periods missing from K; `periods` found |
| `rest` | `--ref COL --fb COL --vint COL --level V --t0 --t1` | `rest_error_ps`: the phase error at which vint's change per cycle crosses zero (below); `bracket_ps`; `cycles` |
| `corrections` | `--ref COL --fb COL --vint COL --level V --rest-ps PS [--threshold-ps 30] --t0 --t1` | `wrong_corrections`: cycles whose phase error lies more than the threshold from the rest error and in which vint moved against that difference (below); `judged` |
| `value` | `--sig COL --t0 --t1` | `first`, `last` (interpolated at the window's ends), `mean`, `pp`, `drift` = last − first, `absmax` (largest absolute value) |
| `transition` | `--sig COL --low V --high V --t0 --t1` | `rise_ps`, `fall_ps`: mean time from one level to the other over the whole edges in the window (below); `rise_max_ps`, `fall_max_ps`, `rises`, `falls` |
| `floor` | `--ref COL --fb COL --level V --t0 --t1` | `floor_ps`: rms residual of fb − nearest ref edge over the window about a second-order settling, a + e^(−x/τ)(b cos ωx + c sin ωx) or a + b e^(−x/τ₁) + c e^(−x/τ₂) with x = t − t_0, whichever fits better, divided by the edges less 5 (at least 7 edges); `fb_edges` |
| `settle` | `--ref COL --fb COL --level V --bound-ps PS --t0 --t1` | `settle_s`: the first fb edge in the window from which fb − nearest ref edge stays within the bound to the window's end; `fb_edges` |
| `edgetimes` | `--sig COL --level V --t0 --t1 [--last K]` | `edges` in the window, `last_0` (the latest) to `last_K-1` in s |
| `pulses` | `--sig COL --level V --t0 --t1` | `pulses`: high pulses starting in the window and ending before the next; `pulse_min_ps`, `pulse_max_ps` |
| `lockplot` | `--ref COL --fb COL --level V --t0 --t1 --png FILE [--title T]` | writes a PNG of fb − ref at each fb edge, vint and vprop (columns `vint`, `vprop`); `plotted_fb_edges` |
| `lost` | `--in COL --out COL --ratio R --level V --t0 --t1` | `lost_edges`, `extra_edges`, `wrong_periods` of a divide-by-R stage |
| `startup` | `--ck COL --out COL --level V --vdd V --t0 S [--on-current COL] [--tol 0.005] [--window 8] [--final 100] [--last 50]` | an oscillator's start from an enable at t0 and its clock pin (below) |
| `batch` | `JOBFILE` | every job's figures, as `LABEL.NAME` (below) |

### batch

    python3 -m meas batch JOBFILE

Each line of the job file is one job, `LABEL: SUBCOMMAND FILE... OPTIONS`, as
on the command line and split as a shell would; blank lines and lines starting
with `#` are skipped. Each wrdata file is read once for all jobs (a bench's
files run to tens of MB). The figures print in the order of the jobs as
`LABEL.NAME = VALUE`. A label is an identifier and may not repeat; a job that
fails fails the batch, which then prints nothing on stdout and exits 1.

### spur

The window is cut to a whole number of reference periods from t0 (at least 2,
with at least 8 output edges a reference period). The output's rising edges t_i
(i = 0, 1, ...) are fitted by least squares with a straight line a + b·i (b the
output period, removing the frequency) plus sines at f_ref and 2 f_ref. A time
deviation of amplitude τ is a phase deviation A = 2π τ / b rad, and a single-tone
phase modulation of peak A has sidebands of 20 log10(A/2) dBc. A window of a
multiple of 4 reference periods keeps the pointer's tones at f_ref/4 and f_ref/2
(architecture, 'Prescaler timing') orthogonal to the reference tone. Start the
window after the loop has settled: a drift that is not a straight line shows as
a tone.

### pmspur

The behavioural oscillator of the settling run integrates its excess phase against
N f_ref. Over a whole number of reference periods from t0, the phase is resampled on
256 points a period and fitted with a straight line (the frequency offset) plus sines
at f_ref and 2 f_ref. A peak deviation A rad gives sidebands of 20 log10(A/2) dBc.

### rest

The cycles are those of `corrections` below, each with its phase error e and vint's
change dv. Sorted by e, the cycles that lowered vint should lie below those that
raised it. The two cycles of highest e that lowered vint and the two of lowest e that
raised it are fitted by least squares with a line that bends at its root,
dv = k_below (e − rest) below it and k_above (e − rest) above it, because the up and
down pumps need not match; the root is searched in 0.01 ps steps over the four
cycles' span. With one cycle on a side, the root is interpolated between the two
cycles that bracket it. `bracket_ps` is the lowest raising cycle's e less the
highest lowering cycle's e, negative where the two sets overlap. A cycle with no
change takes no part. The measure fails when no cycle lowered or none raised vint,
or when vint's change does not rise with e over all the cycles.

### corrections

For each reference edge r_j in the window, the phase error is fb − r_j of the nearest
fb edge (positive: fb lags) and vint's change is taken between the midpoints of the
reference periods on either side of r_j, where the pumps are idle. A cycle is judged
when its error lies more than the threshold from `--rest-ps`, the loop's own rest
error (`rest`), and counts as wrong when vint moved against that difference: a
lagging fb must raise vint. vprop returns within each cycle, so it is not read.

### transition

A rising edge runs from the last rising crossing of `--low` to the first rising
crossing of `--high` after it, with no other crossing of `--high` between; a falling
edge mirrors this. Only edges that start and end in the window count, and the
measure fails without a whole edge of each direction.

### divider

A period's length is the number of `--ck` rising edges in (o_j, o_j+1], o_j the
rising edges of `--out`; the output must follow its clock edge by a constant
delay. The pattern is aligned at the rotation with the fewest wrong periods (the
smallest on a tie). If the output stops before N periods while the clock runs on
long enough to hold them, each missing period counts as wrong; if the clock data
ends first, the check fails. Example: P = 8, S = 2 gives `--pattern 3,3,4,4,4,4,4,4`.

### window

Each crossing of a select bit is one select change at its crossing time t_sel.
The code before the change (the bits read as a binary number, first `--sel` bit
most significant; the changing bit at its old value) names the selected phase k
through `--codes`, which gives the select code of each `--ph` phase in order.
The margin of the change is T − guard − (t_sel − t_fall_k), t_fall_k the latest
fall of phase k at or before t_sel (architecture, 'Prescaler timing'); guard
defaults to 150 ps. T is `--period`, or the mean period of `--ck` in the window.

### startup

The clock's rising crossings of `--level` after t0 are its edges. `f_final_mhz` is
the mean frequency over the last `--final` periods. The frequency at each edge is
taken over the `--window` periods that end there; `settle_ns` runs from t0 to the
end of the last window more than `--tol` off the final frequency, and the measure
fails when that window lies inside the final stretch.

Gaps count from the first edge at or after t0, or with `--on-current` from the first
edge after that current, averaged over `--window` final periods, reaches half its
mean over the final stretch (`on_ns`); the edges before it are `edges_before_on` and
the first one counted is `first_edge_ns`. `stall_ratio` is the largest ratio of a gap
to the median of the gaps before it. Each of the first three gaps is held against the
median of those three, and the open gap from the last edge to the end of the data
counts as a gap. `stall_gap_ns`, `stall_reference_ns` and `stall_end_ns` give that
gap, its median and the time that ends it. Fewer than four counted edges fail the
measure. `gap_max_ns` is the longest gap, and `gap_max_periods` the same in periods
of the final frequency.

With `--vring`, `vring_low_pct` is that column's lowest value from the first counted
edge on, over its mean over the final stretch, at `vring_low_ns`. With `--fast`, the
column must fall through `--level` once after t0 (`fast_release_ns`), and
`release_step_pct` is the mean frequency over the `--window` periods that start
`--window` periods after the fall against the `--window` periods that end before it.
With `--count`, `drift_pct_per_us` is the change of the mean frequency over the first
`--final` periods from t0 + count to the last `--final` periods, over the time between
their middles.

The pin (`--out`) is judged over the whole periods of the last `--last` clock periods,
each from one rising crossing of vdd/2 to the next: `out_duty_pct` is the mean high
fraction, `out_swing_v` the smallest max − min of a period, `out_rise_ps` and
`out_fall_ps` the slowest 20–80 % edge of vdd; a period without one whole edge each
way fails the measure. Their floors are `out_duty_floor_pct`, the standard error of the
mean high fraction (the periods' standard deviation over the square root of their
number), and `out_swing_floor_v`, the largest less the smallest swing of a period.

### lost

Counting starts at the first output edge o_1 in the window: `lost_edges` =
max(0, floor(n_in / R) − n_out), `extra_edges` = max(0, n_out − floor(n_in / R)),
n_in the input edges in (o_1, t1] and n_out the output edges in (o_1, t1 + T_in],
T_in the mean input period: each output edge must follow its input edge by less
than one input period, and the data must run on at least one input period
beyond t1. With no output edge in the window, n_in is every input edge in it.
`wrong_periods` counts the output periods in the window that do not hold exactly
R input edges (a stage that misses one input edge shows there).

## Python functions

`meas.edges(t, v, level, rising=True)`, `frequency_hz(edges, t0, t1)`,
`freq_error_ppm(edges, f_target, t0, t1)`, `duty_pct(rises, falls, t0, t1)`,
`static_phase_error_ps(ref_edges, fb_edges, t0, t1)`,
`pm_tones_rad(out_edges, f_ref, t0, t1, harmonics=(1, 2))`,
`ref_spur_dbc(out_edges, f_ref, t0, t1, harmonic=1)`,
`power_mw(t, v_supply, i_supply, t0, t1)`, `period_counts(ck_edges, out_edges)`,
`divider_check(ck_edges, out_edges, expected_pattern, skip=0, periods=None)`,
`window_margins_ps(fall_k_times, sel_change_times, T, guard=150e-12)`,
`window_margin_ps(...)` (the smallest), `lost_edges(in_edges, out_edges, ratio, t0, t1)`
(signed: negative for extra edges), `read_wrdata(paths)`; in `meas.loop`:
`phase_tones_rad(t, phase_rad, f_ref, t0, t1)`, `phase_spur_dbc(...)`,
`count_errors(ck_edges, fb_edges, n, t0, t1, periods)`,
`cycle_changes(ref_edges, fb_edges, t_vint, vint, t0, t1)`, `rest_error_ps(err_ps, dv)`,
`wrong_corrections(ref_edges, fb_edges, t_vint, vint, rest_ps, t0, t1, threshold_ps=30)`,
`transition_times_ps(t, v, low, high, t0, t1, rising=True)`, `settle_time(fb_times, err_ps, bound_ps)`,
`track_floor_ps(times, err_ps)`,
`waveform_values(t, v, t0, t1)`; in `meas.startup`: `settle_time(edges, t_start, tol, window, final)`,
`longest_gap(edges)`, `stall_ratio(edges, t_end, least)`, `frequency_step(edges, t_step, window)`,
`frequency_drift(edges, t_from, periods)`, `lowest_fraction(t, v, t0, t_final)`,
`current_on_time(t, i, t_final, fraction, span)`, `clock_pin(t, v, vdd, t0, t1)`, `final_frequency_hz(edges, final)`. Each raises
`meas.MeasError` when it cannot measure. Signed values are returned signed; the
command line prints the absolute value where a limit is a lone maximum.

## Tests

`python3 -m pytest -q meas/tests` (`make test-meas`): known-answer signals in
closed form, and one file that ngspice writes (the test fails without ngspice).
