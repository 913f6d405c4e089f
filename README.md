# FALIX

FALIX is a 0.8 to 1.2 GHz integer-N core clock PLL on SKY130 at 1.8 V ± 5% and −40 to
125 °C, one in each cluster of a many-core accelerator. It multiplies a 40 MHz
reference by N = 4P − S (N = 20 to 30) through a glitch-free phase-switching 4/3
prescaler with reverse switching and no retiming, a charge-pump loop with separate
integral and proportional paths, and a three-stage pseudo-differential ring with a
3-bit band DAC. The controller finds the band by frequency count and trims both pump
currents from its first count, which holds the loop's bandwidth in its window over
corners and N. This repository holds its transistor-level design (xschem leaf cells
and the SPICE levels above them), its benches, its measurement code, its controller (SystemVerilog,
with a self-checking Icarus bench and a Verilator co-simulation with the transistor
cells) and its phase-domain model (bandwidth, phase margin, the reference step, the cold
start to the lock flag and the random jitter by source, from the blocks measured at each
corner). The controller's flow and the layout are not built yet, and the jitter misses its
limit: the ring's current carries the bias's noise through unfiltered mirrors.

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

The rows of bench loop and bench model below are from `signoff sim` at the five corners
on commit 529e93e, the pumps of 4 bits with their codes trimmed from the search's first
count (ss_cold's loop rows from 97d1388, whose bench loop fits the transistor run's rest from its third cycle), and the lock time from bench model on
a300775. The rows of the oscillator, the divider, lockdet and outbuf are from `signoff sim`
at the five corners on 1fb3ad3, whose cells those benches simulate unchanged; the `.ci/run`
on a clean clone of e67f830 gave the same figures, and the mismatch figures further down
come from it. The rows still open are jitter (see below) and the flow's rows, on the
open list, `signoff/pending`, with every other open item. All cells
are schematics with estimated wire loads; nothing is drawn yet.

| Row | Limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output range, low (`range_low`) | ≤ 800 MHz | 544 | 510 | 597 | 446 | 687 |
| Output range, high (`range_high`) | ≥ 1200 MHz | 1648 | 1359 | 2063 | 1388 | 1873 |
| Band overlap (`band_overlap`) | ≥ 1 % | 35.9 | 30.8 | 40.4 | 41.0 | 29.8 |
| Divider, 1000 cycles at 1.2 GHz (`divider_count`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Divider at the top search probe (`divider_search_count`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Divide-by-2 stages at 1.15 f_ring_max (`divider_headroom`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Lock, settling run (`lock`, `lock_typical`), ppm | ≤ 100 | 4.7 | 1.2 | 8.3 | 21.4 | 1.1 |
| Count errors, transistor run (`lock_count`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Wrong corrections, transistor run (`lock_correction`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Static phase error (`static_phase_error`), ps | ≤ 120 | 6.9 | 29.8 | 9.4 | 24.4 | 11.1 |
| Reference spur (`reference_spur`), dBc | ≤ −33 | −52.0 | −55.9 | −45.3 | −59.2 | −56.0 |
| Power at 1.2 GHz (`power`), mW | ≤ 14 (tt) | 6.22 | 5.43 | 7.18 | 5.29 | 7.53 |
| Reach margin (`drift_hold`, project row) | ≥ 0 % | 9.4 | 2.9 | 18.3 | 8.6 | 10.2 |
| Lock detector window (`lockdet_window`, project row), ns | 0.7 to 1.4 | 0.99 | 1.09 | 0.90 | 1.25 | 0.84 |
| vprop pole (`vprop_pole`, project row), MHz | ≥ 10.4 (tt, ss) | 22.5 | 16.8 |  |  |  |
| Clock pin's duty (`out_duty`, project row), % | 45 to 55 | 49.6 | 47.9 | 49.5 | 48.9 | 52.8 |
| Clock pin's swing (`out_swing`, project row), V | ≥ 1.54 | 1.82 | 1.67 | 1.92 | 1.71 | 1.89 |
| Oscillator start (`osc_start`, project row), periods | ≤ 2 | 1.59 | 1.00 | 1.20 | 1.82 | 1.00 |
| Bandwidth, lowest (`bandwidth_low`), MHz (model) | ≥ 1.3 | 1.68 | 1.43 | 1.87 | 1.77 | 1.48 |
| Bandwidth, highest (`bandwidth_high`), MHz (model) | ≤ 3.0 | 2.48 | 2.12 | 2.75 | 2.51 | 2.26 |
| Phase margin (`phase_margin`), ° (model) | ≥ 55 | 63.3 | 62.3 | 61.2 | 64.0 | 59.6 |
| Lock time, cold start to the flag (`lock_time`), µs (model) | ≤ 8 | 7.05 | 7.05 | 7.05 | 6.25 | 7.05 |
| Jitter, 10 kHz to 20 MHz at 1.2 GHz (`jitter`), ps rms (model, estimate) | ≤ 15 (ss) | 46.2 | 53.8 | 47.4 | 51.5 | 48.5 |
| Model against the settling run (`model_agreement`), % of the step | ≤ 20 | 4.2 | 6.2 | 5.0 | 8.4 | 4.3 |
| Controller bench (`logic_bench`), failed cases of 30 at each case file and the co-simulation | 0 | 0 (tt, ss and ff case files in one run, and the co-simulation at tt; `signoff sim` on 30ae4d3) | | | | |

The bandwidth rows are bench model's estimates over N = 20 to 30, the control window and
every count the search's first probe can read (the count ±1), from the corner's block
decks. K_P/f of the ring spreads 3.3:1 over corners and N, more than the window's 2.3:1,
so the controller sets both pump codes from its first count of band 4 at vpreset
(`model/codes.py`, the table in `rtl/falix_pump_table.svh`): 14 to 49 µA for the
proportional pump and 2.0 to 7.0 µA for the integral pump, 4.98 and 34.6 µA at N = 30 at tt
(note on the bandwidth's spread). The lock-time row is the model's cold start from the
enable to the lock flag with the controller's own parameters (`rtl/falix_pkg.sv`), worst
over N = 20 to 30 and eight positions of the band comb within a band step.

The jitter row is bench model's estimate at N = 30's lock point (`signoff sim` on
08188c3): `.noise` of bias, vtoi, band_dac and R_P into the ring's current, of both pumps
while on (weighted by the reset width), and the ring's own devices through its impulse
sensitivity function from 24 charge kicks in one transient, closed through the loop and
integrated from 10 kHz to 20 MHz. At ss the ring's current carries 2.6e-10 A/√Hz at 1 MHz,
so bias (44.2 ps) and vtoi (30.0 ps) set it; the ring's devices give 3.1 ps, the pumps 2.8
and 2.4 ps and R_P 1.1 ps. The filtered mirrors of review R21 cut that current noise about
sevenfold in bench osc but are not in this tree (they missed `osc_start`); the row stays
open (note on the model's jitter).

![phase noise by source at ss](doc/plots/phase_noise_ss.png)

`model_agreement` is the largest difference, over the 99 reference cycles after the
settling run's 1 ns reference step, between the run's fb − ref (less its rest error)
and the sampled loop model of the same pumps, filter and oscillator gains, in % of the
step (`signoff sim` of bench loop at the five corners on 1f70bce; the other figures of
those runs match the table's).

The divider under mismatch (`divider_count_mismatch`, `swallow_window`, 8 samples each
at tt and ss, from the `.ci/run` on a clean clone of e67f830):

- tt: miscounts 0 in every sample; window margin mean 254.3 ps, σ 3.6 ps, mean − 3σ 243.6 ps over 8 samples
- ss: miscounts 0 in every sample; window margin mean 134.9 ps, σ 2.7 ps, mean − 3σ 126.8 ps over 8 samples

Each run tunes the ring in the lock deck's own netlist, so every lock deck of those
samples ran at 1197.3 to 1208.4 MHz (note on the prescaler's lock frequency under
mismatch).

The whole loop on transistors (`make loop`, bench `loop_whole` on 97d1388, device bypass
off) locked at all five corners from vpreset on the band the search keeps, with the codes
the controller trims: within 100 ps of the reference 1.6 to 2.8 µs after the release, 0.3
to 4.6 ppm and a static phase error of 1.3 to 24.1 ps over the last microsecond. The model's
response to its 1 ns reference step lies within 3.7 to 5.5 % of the step of the run's
(doc/runs). The controller's co-simulation (Verilator in ngspice, bench logic on 30ae4d3)
with the transistor bias, PFD, pumps, filter, lockdet and vmon and a behavioural
oscillator locked N = 30 at tt 6.05 µs after the reset's release, with one up and one dn
pulse each cycle and no slip over the 126 cycles after the flag and a static error of
7.4 ps. The settling run of bench loop at tt (`signoff sim` on 529e93e), from vpreset on
band 4, the band its search deck picked, with the 1 ns reference step at 4 µs:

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
| `make model` | bench model: the blocks measured at the corner, then bandwidth, margin and crossover over N = 20 to 30, and the cold start's lock time |
| `make logic` | bench logic: the controller's Icarus bench around a behavioural loop at the tt, ss and ff case files |
| `make startup` | bench startup: the oscillator from bias_en, and the clock pin's duty and swing |
| `make lockplot` | copies the lock transient of the last bench loop run at tt |

Each of them takes `CORNER=` (default tt) and runs `signoff sim` at that corner.

## Benches and their time

| Bench | What one run simulates | CPU min a run | Budget |
|---|---|---|---|
| osc | vmon's trip points; 8 bands at 6 control points, vprop across its clamp; 3 temperatures; the ring current's noise | 1.5 to 2.1 | 2 |
| prescaler | a trim deck, then 4 lock decks of 250 prescaler cycles at 1.2 GHz (S = 0 to 3) with the bias cell, and a bypass-off quadrature tail | 12.4 to 15.6 (11.9 to 16.3 with the samples, CI of e67f830) | 5 |
| prescaler_top | 250 cycles at the top search probe (S = 3), and the front at 1.15 f_ring_max | 4.5 to 4.9 | 2 |
| lockdet | the lock detector's window at both inputs | 0.5 to 0.6 | |
| loop | oscillator fit, the search deck of falix_core, the settling run (6.5 µs) and the model's reference step, 20 reference cycles on transistors | 9.6 to 11.0 (signoff sim, 529e93e and 97d1388) | 5 |
| cpfilter | pumps' currents and match over the window at seven codes, offsets at the codes of 15, 10 and 6 units, PFD reset, the vprop pole | 6.7 at tt (529e93e), 9.7 at ss_cold (fe67eba) | |
| model | the blocks at the corner (oscillator gains per band, pump currents, R_P, C_P, C_I), the loop over N, the window and the counts, the cold start, and the noise decks at N = 30's lock point | 6.5 to 6.6 at tt and ss (signoff sim, 5b1d80c) | 5 |
| logic | the controller's Icarus bench, 30 cases at each of the tt, ss and ff case files, and the co-simulation at tt | 7.8 (signoff sim, 30ae4d3) | |
| startup | bias, preset, oscillator and outbuf from bias_en on the band nearest 1.2 GHz | 2.3 to 3.0 | |

The CPU minutes are the range over the five corners of `signoff sim` with eight runs
at once, on 1fb3ad3 unless the table names another commit; this session's runs shared
the machine with up to twelve others, which inflates them. `.ci/run` runs eight bench runs at once. On a clean clone of 50ff10c
it took 76 minutes (4552 s) on 8 cores, with a verdict of SIGNOFF OPEN (jitter and the
flow's three rows open) and the three planted faults caught; there bench prescaler's runs
took 13.3 to 16.6 CPU minutes, inside its 20-minute limit, loop's 9.0 to 10.5, model's
4.5 to 6.5 and logic's 6.9.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with wire-load estimates |
| `spice/` | the levels above (`vco`, `prescaler`, `divider`, `falix_core`) and, in `behav/`, the behavioural blocks of the settling run |
| `benches/` | Tcl benches that `signoff` runs |
| `meas/` | measurement code (Python) and its known-answer tests |
| `rtl/` | the controller (`falix_pkg.sv`, `falix_ctrl.sv`), its Icarus bench and the generator of its case files (`tests/cases/`); see `doc/controller.md` |
| `model/` | the phase-domain model (NumPy, SciPy) and its known-answer tests |
| `signoff/` | the configuration `falix.toml`, the locked limits and `pending` |
| `tests/faults/` | planted faults, each a patch that a check applies to a copy |
| `doc/` | `design_review.rst` (review findings and their tests), `notes/` (design failures met), `attempts/`, `runs/`, `plots/` |
