# FALIX

FALIX is a 0.8 to 1.2 GHz integer-N core clock PLL on SKY130 at 1.8 V ± 5% and −40 to
125 °C, one in each cluster of a many-core accelerator. It multiplies a 40 MHz
reference by N = 4P − S (N = 20 to 30) through a glitch-free phase-switching 4/3
prescaler with reverse switching and no retiming, a charge-pump loop with separate
integral and proportional paths, and a three-stage pseudo-differential ring with a
3-bit band DAC. This repository holds its transistor-level design (xschem leaf cells
and the SPICE levels above them), its benches, its measurement code and the first part
of its phase-domain model (bandwidth and phase margin from the blocks measured at each
corner). The controller, the model's lock time and jitter, and the layout are not
built yet.

## Block diagram

```
 ref 40 MHz ──►┌─────┐ up/dn ┌─────────┐ Iint ┌───────────┐ vint ┌──────┐ Iring ┌──────────┐ ck ┌────────┐ out
               │ pfd │──────►│ cp_int  │─────►│loop_filter│─────►│ vtoi │──────►│ ring +   │───►│ outbuf │──► 0.8-1.2 GHz
   fb ────────►│     │──────►│ cp_prop │─────►│ CI, RP‖CP │─────►│      │   ┌──►│ ring_buf │    └────────┘
        ▲      └─────┘       └─────────┘ Ip   └───────────┘ vprop└──────┘   │   └──────────┘
        │   lockdet (ref, up, dn) ─► phase_ok  vint ─► vmon ─► vlow, vhigh  │ band_dac (band[2:0])
        │   ┌────────────────┐  sel[1:0] ┌──────────────────────────────────┐     │ ck
        └───│ program_ctr (P)│◄── pout ◄─│ prescaler: tspc_div2 → quad_div2 │◄────┘
            │ swallow_ctr (S)│──────────►│ → phase_mux (Gray tree)          │
            └────────────────┘           └──────────────────────────────────┘
 bias (beta multiplier with start-up): reference currents, vref, vpreset
```

## Results

Every figure below is from the sign-off run in `.ci/run` on a clean clone of commit
f27eca4 (8 cores, six bench runs at once, 2026-12-23), read from its benches' logs. Its
verdict was SIGNOFF OPEN: every failing row is one that the phase-domain model or the
controller judges (bandwidth, phase margin, lock time, jitter, model agreement, the logic
rows), not built yet and on the open list, `signoff/pending`, with every other open item.
All cells are schematics with estimated wire loads; nothing is drawn yet.

| Row | Limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output range, low (`range_low`) | ≤ 800 MHz | 548 | 515 | 601 | 451 | 691 |
| Output range, high (`range_high`) | ≥ 1200 MHz | 1659 | 1370 | 2075 | 1401 | 1882 |
| Band overlap (`band_overlap`) | ≥ 1 % | 35.9 | 30.8 | 40.4 | 41.0 | 29.8 |
| Divider, 1000 cycles at 1.2 GHz (`divider_count`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Divider at the top search probe (`divider_search_count`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Divide-by-2 stages at 1.15 f_ring_max (`divider_headroom`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Lock, settling run (`lock`, `lock_typical`), ppm | ≤ 100 | 3.5 | 1.8 | 0.8 | 23.4 | 5.2 |
| Count errors, transistor run (`lock_count`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Wrong corrections, transistor run (`lock_correction`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Static phase error (`static_phase_error`), ps | ≤ 120 | 5.3 | 1.0 | 6.4 | 24.7 | 8.9 |
| Reference spur (`reference_spur`), dBc | ≤ −33 | −45.6 | −51.4 | −41.8 | −63.0 | −47.2 |
| Power at 1.2 GHz (`power`), mW | ≤ 14 (tt) | 6.07 | 5.24 | 7.08 | 5.04 | 7.40 |
| Reach margin (`drift_hold`, project row) | ≥ 0 % | 9.3 | 2.8 | 18.3 | 8.5 | 9.2 |
| Lock detector window (`lockdet_window`, project row), ns | 0.7 to 1.4 | 0.99 | 1.09 | 0.90 | 1.25 | 0.84 |
| vprop pole (`vprop_pole`, project row), MHz | ≥ 10.4 (tt, ss) | 22.5 | 16.8 |  |  |  |

Bench `model`'s estimates (`signoff sim` at the five corners on cf82ccf, the same cells),
over N = 20 to 30 and the control window, with the first pump currents:

| Row | Limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Bandwidth, lowest (`bandwidth_low`), MHz | ≥ 1.3 | 3.37 | 2.16 | 5.32 | 2.73 | 3.74 |
| Bandwidth, highest (`bandwidth_high`), MHz | ≤ 3.0 | 5.37 | 3.45 | 7.36 | 3.84 | 5.62 |
| Phase margin (`phase_margin`), ° | ≥ 55 | 58.3 | 60.7 | 53.8 | 60.8 | 55.9 |

The bandwidth is too high because the pumps still give 10 and 50 µA at code 4 (11.5 and
57 µA at N = 30's code 7), and K_P spreads 2:1 over the corners; both are open
(`signoff/pending`, review R20 and R33).

The divider under mismatch (`divider_count_mismatch`, `swallow_window`, 8 samples each
at tt and ss):

- tt: miscounts 0,0,0,0,0,0,0,0; window margin mean 252.5 ps, σ 2.2 ps, mean − 3σ 245.8 ps over 8 samples
- ss: miscounts 0,0,0,0,0,0,0,0; window margin mean 131.4 ps, σ 2.8 ps, mean − 3σ 123.1 ps over 8 samples

Each run tunes the ring in the lock deck's own netlist, so every lock deck of that run,
samples included, ran at 1197.4 to 1205.7 MHz (note on the prescaler's lock frequency
under mismatch).

The whole loop on transistors at tt (`make loop`, 2f99db0) locked from a preset band and
vint: 7.4 ppm, a static phase error of 7.1 ps, and the 1 ns reference step taken
without a cycle slip. The settling run of bench loop at tt:

![lock transient at tt](doc/plots/lock_tt.png)

## What you need

- `signoff`, the project's sign-off tool, on the PATH. `signoff run
  signoff/falix.toml` judges every binding row of the specification at the five
  corners. Its last line is the verdict, and only a last line of **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that every failure is on the list of open items,
  `signoff/pending`, which CI prints.
- ngspice, xschem, Tcl (tclsh), Python 3 and the SKY130 kit under `$PDK_ROOT`.
  `.ci/run` installs NumPy, SciPy, matplotlib and pytest, and the Debian tools the
  tests call.

## Commands

Two commands set everything up and run on a fresh machine:

    make loop        # the whole loop on transistors at tt (CORNER=ss for another corner)
    make test        # measurement and model tests, then signoff run signoff/falix.toml

`make loop` runs bench `loop_whole`: every leaf cell on transistors, from a preset band
and vint with a 1 ns reference step, for 5 µs. It takes about 45 minutes of one core and
prints ngspice's progress, then the frequency error, the static phase error and its CPU
time. The record of its runs is in `doc/runs/`.

`.ci/run` installs what the tests use, netlists the cells, calls `make test` and prints
`signoff/pending` and each bench run's CPU time beside its budget. Each step runs under
`timeout` and prints its wall time.

Other targets:

| Target | What it runs |
|---|---|
| `make netlist` | xschem leaf cells to `build/netlist/` |
| `make osc` | bench osc: vmon's trip points, every band over the control window, drift |
| `make prescaler` | benches prescaler (1000 cycles at 1.2 GHz) and prescaler_top |
| `make lockdet` | bench lockdet: the lock detector's window |
| `make cpfilter` | bench cpfilter: pumps, filter and PFD |
| `make model` | bench model: the blocks measured at the corner, then bandwidth, margin and crossover over N = 20 to 30 |
| `make startup` | bench startup: the oscillator from bias_en, and the clock pin's duty and swing |
| `make lockplot` | copies the lock transient of the last bench loop run at tt |

Each of them takes `CORNER=` (default tt) and runs `signoff sim` at that corner.

## Benches and their time

| Bench | What one run simulates | CPU min a run (tt) | Budget |
|---|---|---|---|
| osc | vmon's trip points; 8 bands at 6 control points, vprop across its clamp; 3 temperatures | 1.2 to 1.4 | 2 |
| prescaler | a trim deck, then 4 lock decks of 250 prescaler cycles at 1.2 GHz (S = 0 to 3), about 3.9 µs in all | 9.3 to 11.7 | 5 |
| prescaler_top | 250 cycles at the top search probe (S = 3), and the front at 1.15 f_ring_max | 2.9 to 3.1 | 2 |
| lockdet | the lock detector's window at both inputs | 0.4 to 0.5 | |
| loop | oscillator fit, the settling run (4 µs) and 20 reference cycles on transistors | 5.5 to 6.0 | 5 |
| cpfilter | pumps' currents and match over the window, PFD reset, the vprop pole | 1.9 to 2.2 | |
| model | the blocks at the corner (oscillator gains per band, pump currents, R_P, C_P, C_I), then the loop over N and the window | 3.0 to 4.1 (signoff sim, cf82ccf) | 5 |

`.ci/run` on a clean clone of f27eca4 took 57 minutes on 8 cores (3443 s; `signoff run`
3420 s, of which the spec check 2831 s and the planted fault's five prescaler runs 587 s),
against the issue's 45 and the plan's time budget of about 30; `budget.ci_time` in
`signoff/pending` holds it. The CPU minutes above are the range over the corners and
samples of that run.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with wire-load estimates |
| `spice/` | the levels above (`vco`, `prescaler`, `divider`, `falix_core`) and, in `behav/`, the behavioural blocks of the settling run |
| `benches/` | Tcl benches that `signoff` runs |
| `meas/` | measurement code (Python) and its known-answer tests |
| `model/` | the phase-domain model (NumPy, SciPy) and its known-answer tests |
| `signoff/` | the configuration `falix.toml`, the locked limits and `pending` |
| `tests/faults/` | planted faults, each a patch that a check applies to a copy |
| `doc/` | `design_review.rst` (review findings and their tests), `notes/` (design failures met), `attempts/`, `runs/`, `plots/` |
