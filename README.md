# FALIX

FALIX is a 0.8 to 1.2 GHz integer-N core clock PLL on SKY130 at 1.8 V ± 5% and −40 to
125 °C, one in each cluster of a many-core accelerator. It multiplies a 40 MHz
reference by N = 4P − S (N = 20 to 30) through a glitch-free phase-switching 4/3
prescaler with reverse switching and no retiming, a charge-pump loop with separate
integral and proportional paths, and a three-stage pseudo-differential ring with a
3-bit band DAC. This repository holds its transistor-level design (xschem leaf cells
and the SPICE levels above them), its benches and its measurement code. The
controller, the phase-domain model and the layout are not built yet.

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

RESULTS_TABLE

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
    make test        # measurement-code tests, then signoff run signoff/falix.toml

`make loop` runs bench `loop_whole`: every leaf cell on transistors, from a preset band
and vint with a 1 ns reference step, for 5 µs. It takes about an hour of one core and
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
| `make lockplot` | copies the lock transient of the last bench loop run at tt |

Each of them takes `CORNER=` (default tt) and runs `signoff sim` at that corner.

## Benches and their time

| Bench | What one run simulates | CPU min a run (tt) | Budget |
|---|---|---|---|
BENCH_TABLE

CI_TIME

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with wire-load estimates |
| `spice/` | the levels above (`vco`, `prescaler`, `divider`, `falix_core`) and, in `behav/`, the behavioural blocks of the settling run |
| `benches/` | Tcl benches that `signoff` runs |
| `meas/` | measurement code (Python) and its known-answer tests |
| `signoff/` | the configuration `falix.toml`, the locked limits and `pending` |
| `tests/faults/` | planted faults, each a patch that a check applies to a copy |
| `doc/` | `design_review.rst` (review findings and their tests), `notes/` (design failures met), `attempts/`, `runs/`, `plots/` |
