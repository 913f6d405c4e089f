# FALIX

FALIX is a 0.8 to 1.2 GHz integer-N core clock PLL on SKY130 at 1.8 V ± 5% and −40 to
125 °C, one in each cluster of a many-core accelerator. It multiplies a 40 MHz
reference by N = 4P − S (N = 20 to 30) through a glitch-free phase-switching 4/3
prescaler with reverse switching and no retiming, a charge-pump loop with separate
integral and proportional paths, and a three-stage pseudo-differential ring with a
3-bit band DAC. The controller finds the band by frequency count and trims both pump
currents from its first count, which holds the loop's bandwidth in its window over
corners and N; after a loss of phase alone, as a supply droop gives, it reacquires on the
same band and codes without a new search. This repository holds its transistor-level design (xschem leaf cells
and the SPICE levels above them), its benches, its measurement code, its controller (SystemVerilog,
with a self-checking Icarus bench and a Verilator co-simulation with the transistor
cells) and its phase-domain model (bandwidth, phase margin, the reference step, the cold
start to the lock flag and the random jitter by source, from the blocks measured at each
corner). The ring's current comes through filtered mirrors, which the controller's `boost`
and `fast` outputs charge at the start, so the jitter meets its limit with margin. The
prescaler's three cells are drawn in Magic and every bench simulates their extracted
layout. The controller's flow is not built yet, and the ring still follows its supply at
180 to 258 MHz/V against the project's 60 MHz/V.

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
 controller: bias_en, boost and fast (filter bypass), preset, band, pump codes, P and S
```

## Results

Every row below is from the clean-clone `.ci/run` of 43ce35c on 8 cores, each at every
corner: its spec checks met 32 of 36 items, every failure on the open list, its fault
checks caught the three planted faults, and the drawn block's configuration passed
(Benches and their time); bench prescaler's mismatch rows ran there at 8 samples at tt and
ss. The rows still open are the supply pushing and the flow's three, on the open
list, `signoff/pending`, with every other open item. The prescaler's cells (tspc_div2,
quad_div2, phase_mux) are simulated from their extracted layout, every other cell from its
schematic with estimated wire loads, except where a row names its run: bench loop's
settling run has a behavioural oscillator and divider (the floors paragraph below), and the
model rows are the phase-domain model's estimates from the corner's block decks. The
swallow counter is the 2-bit TSPC count.

| Row | Limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output range, low (`range_low`) | ≤ 800 MHz | 541 | 491 | 614 | 447 | 660 |
| Output range, high (`range_high`) | ≥ 1200 MHz | 1682 | 1377 | 2121 | 1433 | 1875 |
| Band overlap (`band_overlap`) | ≥ 1 % | 36.8 | 32.3 | 40.7 | 42.3 | 31.3 |
| Divider, 1000 cycles at 1.2 GHz (`divider_count`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Divider at the top search probe (`divider_search_count`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Divide-by-2 stages at 1.15 f_ring_max (`divider_headroom`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Drawn prescaler alone, extracted (`prescaler_drawn`, `signoff/prescaler.toml`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Drawn prescaler's area (tspc_div2, quad_div2, phase_mux; DRC clean, LVS matched), µm² | | 1037.5 | | | | |
| Lock, settling run (`lock`, `lock_typical`), ppm | ≤ 100 | 2.10 | 0.54 | 12.46 | 9.27 | 0.05 |
| Count errors, transistor run (`lock_count`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Wrong corrections, transistor run (`lock_correction`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Static phase error, settling run and 20 transistor cycles started in lock (`static_phase_error`), ps | ≤ 120 | 27.4 | 17.9 | 18.2 | 26.7 | 15.7 |
| Reference spur, settling run with behavioural oscillator and divider (`reference_spur`), dBc | ≤ −33 | −48.9 | −54.6 | −44.8 | −53.5 | −48.8 |
| Power at 1.2 GHz (`power`), mW (plan 7 at tt) | ≤ 14 (tt) | 6.61 | 5.51 | 8.01 | 5.40 | 8.12 |
| Reach margin (`drift_hold`, project row) | ≥ 0 % | 9.0 | 4.5 | 14.8 | 9.9 | 4.9 |
| Supply pushing at 1.2 GHz (`supply_pushing`, project row), MHz/V, open | ≤ 60 | 197.4 | 200.5 | 226.3 | 258.3 | 179.9 |
| Lock detector window (`lockdet_window`, project row), ns | 0.7 to 1.4 | 0.99 | 1.09 | 0.90 | 1.25 | 0.84 |
| vprop pole (`vprop_pole`, project row), MHz | ≥ 10.4 (tt, ss) | 22.5 | 16.8 |  |  |  |
| Clock pin's duty (`out_duty`, project row), % | 45 to 55 | 49.7 | 47.8 | 49.5 | 49.0 | 52.8 |
| Clock pin's swing (`out_swing`, project row), V | ≥ 1.54 | 1.81 | 1.66 | 1.92 | 1.70 | 1.89 |
| Oscillator start, largest gap over the median of the periods before it (`osc_start`, project row) | ≤ 1.5 | 1.18 | 1.10 | 1.32 | 1.17 | 1.12 |
| Settle margin to the first count (`osc_settle`, project row), ns | ≥ 0 | 173.2 | 152.5 | 178.9 | 215.3 | 161.4 |
| vring's lowest from the first edge (`vring_hold`, project row), % | ≥ 50 | 84.9 | 78.0 | 90.0 | 89.2 | 69.2 |
| Pumps' turn-on from the first phase detector edge after cp_en (`pump_on`, project row), ns | ≤ 25 | 0.5 | 0.6 | 0.4 | 0.6 | 0.4 |
| Bandwidth, lowest (`bandwidth_low`), MHz (model, held gains) | ≥ 1.3 | 1.61 | 1.44 | 1.86 | 1.74 | 1.47 |
| Bandwidth, highest (`bandwidth_high`), MHz (model, held gains) | ≤ 3.0 | 2.51 | 2.16 | 2.62 | 2.53 | 2.26 |
| Phase margin (`phase_margin`), ° (model, held gains) | ≥ 55 | 63.0 | 61.6 | 60.8 | 63.5 | 57.9 |
| Lock time, cold start to the flag (`lock_time`), µs (model) | ≤ 8 | 7.00 | 7.00 | 6.75 | 6.80 | 6.88 |
| Lock time, co-simulation at N = 20 (`lock_time_cosim`, project row), µs | ≤ 8 (tt, ss, ff) | 6.38 | 7.18 | 6.85 |  |  |
| Jitter, 10 kHz to 20 MHz at 1.2 GHz (`jitter`, stretch 12), ps rms (model, estimate) | ≤ 15 (ss) | 7.49 | 7.87 | 7.91 | 6.99 | 8.52 |
| Model against the settling run (`model_agreement`), % of the step | ≤ 20 | 3.9 | 4.8 | 5.2 | 5.6 | 3.1 |
| Controller bench (`logic_bench`), failed cases of 36 at each case file and the co-simulation | 0 | 0 (tt, ss and ff case files in one run, and the co-simulation at tt) | | | | |

The bandwidth rows are bench model's estimates over N = 20 to 30, the control window and
every count the search's first probe can read (the count ±1), from the corner's block
decks, with the oscillator's gains as the loop sees them: a 0.1 V step of vint and then of
vprop inside one transient from each operating point, read from 2 ns after the step, at
both window edges and vpreset of every band the sweep takes. They lie 0 to 5.5 % under the
gains between settled points (held_* figures of bench model), since vtoi's filtered gates
hold what a step kicks into them for tens of µs; vtoi keeps only I0x's tail on its filtered
gate nbf for that reason (note on the held oscillator gain). K_P/f of the ring spreads 3.3:1 over corners and N, more than the window's 2.3:1,
so the controller sets both pump codes from its first count of band 4 at vpreset
(`model/codes.py`, the table in `rtl/falix_pump_table.svh`): 14 to 49 µA for the
proportional pump and 2.0 to 7.0 µA for the integral pump, 4.98 and 34.6 µA at N = 30 at tt
(note on the bandwidth's spread). The lock-time row is the model's cold start from the
enable to the lock flag with the controller's own parameters (`rtl/falix_pkg.sv`), worst
over N = 20 to 30 and eight positions of the band comb within a band step. It takes vtoi's
proportional clamp and the pumps' compliance from the corner's block decks, and takes the
pumps' full current from ACQUIRE's first edge, as the cells now give it: their legs follow
the code alone, so their mirrors are biased whenever the bias cell is, and cp_en holds the
phase detector in reset until ACQUIRE, so each side of each pump gives 90 % of its current
0.4 to 0.6 ns after the first phase detector edge at code 15 (`pump_on`; note on the pumps'
turn-on). Beside it, `lock_time_cosim` is the controller's co-simulation of the cold start
at N = 20, the transistor bias, phase detector, pumps, filter, lockdet and vmon with the
corner's behavioural ring (bench coldstart): ACQUIRE took 1.72, 2.52 and 2.20 µs of the
6.38, 7.18 and 6.85 µs at tt, ss and ff. Before the pumps were mended the model flagged
15 to 31 edges before the co-simulation at N = 20 at tt and one to two count windows before
it at N = 23 and 30 (record coldstart-cosim); it has not been compared again since.

The supply-pushing row steps the whole supply by 10 mV at the 1.2 GHz point with the loop
open. vtoi's MPC and band_dac's legs raise the ring's current with vdd, which moves the ring
by 180 to 258 MHz/V (the clean-clone CI run of 43ce35c). A 72 fF capacitor from vdd into
vtoi's nbf holds back part of it, as the kicks of the small tails once did by chance before
they left nbf (note on the held oscillator gain). A supply canceller in vtoi, a
resistor from vdd into an nmos diode mirrored into a sink from the ring's node, met the row
at the five corners (−1.9 to +53.8 MHz/V) but stopped bench loop's transistor run at ff in
a clean-clone CI run, so it is not in this tree (records supply_pushing-1 to -4, note on
the supply pushing); the row stays open.

The jitter row is bench model's estimate at N = 30's lock point (the clean-clone CI run
of 43ce35c): `.noise` of bias, vtoi, band_dac and R_P into the ring's current, of both pumps
while on (weighted by the reset width), and the ring's own devices through its impulse
sensitivity function from 24 charge kicks in one transient, closed through the loop and
integrated from 10 kHz to 20 MHz. vtoi's and band_dac's mirror gates sit behind filters
with a corner near 5 kHz, and vtoi's mirrors are 2 µm long, so at ss the ring's current
carries 2.9e-11 A/√Hz at 1 MHz (bench osc). Of the 7.87 ps at ss, vtoi gives 5.81 ps, the
ring's devices 3.10, the integral and proportional pumps 2.82 and 2.38, band_dac 1.44,
bias 1.28 and R_P 1.11 ps (53.8 ps with unfiltered mirrors on 08188c3). vtoi's own
devices still set the largest share, above the plan's 4 ps for vtoi, band_dac and bias
together.

The filters hold their gates for about 20 µs, so they must be charged before the search
counts. The controller raises `boost` and `fast` with bias_en. While `boost` is high, bias
sinks four times vtoi's and band_dac's reference currents into diode banks four times
larger; it falls after 14 reference cycles, and `fast` opens the filters' bypass after 24,
four cycles before the first count window (`rtl/falix_pkg.sv`, note on the fast start).
Bench startup runs this sequence from bias_en at every corner: the ring is within 0.5 %
of its final frequency 152 to 215 ns before the first count, and the release leaves it
+0.15 to +1.02 % from the frequency its filters settle to (the clean-clone CI run of
43ce35c).

![phase noise by source at ss](doc/plots/phase_noise_ss.png)

`model_agreement` is the largest difference, over the 99 reference cycles after the
settling run's 1 ns reference step, between the run's fb − ref (less its rest error)
and the sampled loop model of the same pumps, filter and oscillator gains, in % of the
step (bench loop at the five corners in the clean-clone CI run of 43ce35c, the runs of the table).

Bench loop prints the numerical floor of each figure it judges, in the figure's own unit.
The frequency error, the spur and the model's agreement come from the settling run (a
behavioural oscillator and divider), whose floor is the spread of fb − ref about its smooth
settling over the last microsecond; the spur's floor is the same run's tone at f_ref/2. The
static phase error is the larger of the two runs', and its floor is the transistor run's
(device bypass on). Figure (floor), in the clean-clone CI run of 43ce35c:

| Figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Frequency error, ppm | 2.10 (2.09) | 0.54 (0.55) | 12.46 (3.06) | 9.27 (1.87) | 0.05 (0.84) |
| Static phase error, ps | 27.4 (9.8) | 17.9 (7.2) | 18.2 (13.9) | 26.7 (13.3) | 15.7 (8.6) |
| Reference spur, dBc | −48.9 (−75.7) | −54.6 (−86.6) | −44.8 (−81.0) | −53.5 (−73.5) | −48.8 (−76.8) |
| Model against the settling run, % | 3.91 (0.42) | 4.77 (0.11) | 5.21 (0.62) | 5.59 (0.38) | 3.07 (0.17) |

Every limit lies many floors away from its figure. The frequency error lies at or under its
floor at tt, ss and ff_hot, so there it shows only that the figure is no larger than the
floor. The static error is the transistor run's rest at every corner; at tt, 27.4 ps, it is
the root of a line through the run's cycles 21 ps past them (note on the transistor run's
vint that never turned). Against the plan's 25 ps, which tt and ss_cold pass, no corner is
judged, since the run's floor is above 5 ps (open list).

The divider under mismatch (`divider_count_mismatch`, `swallow_window`), on the drawn
prescaler's extracted netlists with the 2-bit TSPC swallow count:

- tt: miscounts 0 in every sample; window margin mean 236.4 ps, σ 1.1 ps, mean − 3σ 233.0 ps
  over 8 samples
- ss: miscounts 0 in every sample; window margin mean 110.2 ps, σ 1.9 ps, mean − 3σ 104.4 ps
  over 8 samples

(the clean-clone CI run of e8ac26f, computed from each sample's window_margin_ps). On the
schematic with wire-load estimates the means were 247.1 and 129.6 ps (clean-clone CI run of
eac4d94). A sample's run holds the 1000 judged cycles but no quadrature tail, and trims its
ring on the prescaler alone (record budget.prescaler_cpu-5).
Each run tunes the ring in the lock deck's own netlist, so every swallow value of those
samples ran at 1195.6 to 1203.2 MHz (note on the prescaler's lock frequency under
mismatch). The search deck's window margin and the front's drive, on the drawn prescaler:

| Figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Search deck's window margin (`search_window_margin_ps`), ps | 110.3 | 116.3 | 82.6 | 109.8 | 97.7 |
| Front's ck at the prescaler, 20–80 % rise / fall, ps | 43.0 / 36.2 | 53.0 / 48.7 | 36.2 / 29.1 | 50.5 / 38.9 | 40.8 / 34.5 |
| Front's drive, 1.15 f_ring_max, MHz | 2031 | 1665 | 2550 | 1712 | 2275 |

(bench prescaler_top in the clean-clone CI run of e8ac26f; the front reaches the prescaler
through ring_buf's output stage and load).

### The drawn prescaler

The prescaler's three cells, tspc_div2, quad_div2 and phase_mux, are drawn in Magic by one
script, `layout/prescaler.tcl` (`make gds`; `make layout` then runs
`signoff run signoff/prescaler.toml`). Each cell is a row of slots, a pmos over an nmos
whose terminals share three columns, over a channel of metal-1 tracks, one a net; the mux's
four phase inputs and quad_div2's latch and buffer nodes run tracks of equal length, and no
latch node runs beside its complement (note on the drawn prescaler's wiring). The drawn cells
carry no wire-load estimates: every bench of `signoff/falix.toml` that holds them (osc,
prescaler, prescaler_top, loop, model, startup) simulates the netlists that signoff extracts
from the layout, capacitance only. The other cells are still schematics with estimated wire
loads.

![the drawn prescaler: tspc_div2, quad_div2 and phase_mux](doc/plots/layout.png)

| Cell | Devices | Area, µm² | Wiring, fF |
|---|---|---|---|
| tspc_div2 | 13 | 90.3 | 13.5 |
| quad_div2 | 40 | 569.2 | 83.3 |
| phase_mux | 28 | 378.0 | 62.7 |
| prescaler | 81 | 1037.5 | 159.5 |

`signoff run signoff/prescaler.toml` in the clean-clone CI run of e8ac26f: SIGNOFF PASS; DRC
clean in Magic's rules and the kit's KLayout deck, LVS matched for the three cells, and row
`prescaler_drawn` (bench prescaler_block: the three extracted cells alone, clocked through
ring_buf on the corner's measured ring edges, 1000 output periods at 1.2 GHz with a
behavioural select stepper and 250 at 1.15 f_ring_max) met with no wrong period at the five
corners; its planted layout fault, phase_mux's M10 gate on the ph2 track, was refused by LVS.
The window margin and the largest error of the four phase spacings, schematic with
wire-load estimates / extracted layout:

| Figure, schematic / extracted | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Lock deck's window margin (bench prescaler), ps | 249.5 / 239.0 | 129.4 / 110.7 | 346.8 / 339.0 | 116.8 / 96.4 | 318.8 / 313.1 |
| Lock deck's phase spacing error (bench prescaler), ps | 7.8 / 4.3 | 12.8 / 5.0 | 8.2 / 10.6 | 14.4 / 25.5 | 7.5 / 5.7 |
| Stepped deck's window margin (bench prescaler_block), ps | 205.3 / 192.6 | 128.8 / 107.4 | 262.3 / 244.0 | 125.5 / 112.1 | 252.5 / 233.9 |
| Stepped deck's phase spacing error (bench prescaler_block), ps | 7.9 / 15.7 | 12.3 / 15.9 | 9.0 / 17.3 | 18.3 / 25.6 | 7.4 / 13.3 |
| Search deck's window margin (bench prescaler_top), ps | 121.2 / 110.3 | 135.2 / 116.3 | 87.9 / 82.6 | 129.5 / 109.8 | 102.9 / 97.7 |

The schematic figures of benches prescaler and prescaler_top are from the clean-clone CI run
of eac4d94, those of bench prescaler_block from `signoff sim` on a24d3c5 (the bench before
the layout existed); the extracted ones from the clean-clone CI run of e8ac26f. The drawn
wiring costs the window 5 to 21 ps. The phase spacing error stays over the plan's 10 ps at
ss_cold and in the stepped deck: the mux loads a phase input more when its branch's stack
conducts, so the spacing follows the select (open list, `budget.quad_spacing`).

The passive crossings run outside CI through `signoff/crossings.toml`, which adds ss
devices with low resistors and capacitors at 125 °C and 1.71 V (`ss_passives_low`) and ff
devices with high ones at −40 °C and 1.89 V (`ff_passives_high`); for example
`signoff sim signoff/crossings.toml lockdet --corner ss_passives_low`. The blocks' shortest
benches (lockdet, osc, startup, cpfilter, prescaler_top and model) met every row there but
the supply pushing, 200.4 and 248.2 MHz/V (record crossings-passives, on fcfd5ac). The
crossings set the lock detector's window to 0.771 and 1.278 ns and the phase margin to
57.0° at ss_passives_low, and leave the search deck's window margin 8.1 ps there on the
schematic (with the TSPC swallow count and the front through ring_buf). On the drawn
prescaler it is −11.6 ps there (`signoff sim` of `signoff/crossings.toml` on 10b96ab): no
wrong period was counted, but the select changes after the window at the search's top probe
(open list, review R51).

The whole loop on transistors (`make loop`, bench `loop_whole` on 97d1388's unfiltered cells, device bypass
off) locked at all five corners from vpreset on the band the search keeps, with the codes
the controller trims: within 100 ps of the reference 1.6 to 2.8 µs after the release, 0.3
to 4.6 ppm and a static phase error of 1.3 to 24.1 ps over the last microsecond. The model's
response to its 1 ns reference step lies within 3.7 to 5.5 % of the step of the run's
(doc/runs). `make loop` now starts with the controller's `boost` and `fast` sequence and
releases the loop where the first count would start. On the filtered cells, a fresh clone
of 64079c6 (before vtoi's small tails left nbf) locked at tt with pump codes 8 and 9: fb
within 100 ps of ref 1.855 µs after the release, 12.0 ppm and a static phase error of
5.5 ps (run 3 in doc/runs); it has not been run at the other corners on those cells. The controller's co-simulation (Verilator in ngspice, bench logic in the clean-clone
CI run of 792a43c) with the transistor bias, PFD, pumps, filter, lockdet and vmon and a
behavioural oscillator locked N = 30 at tt 6.30 µs after the reset's release, with one up
and one dn pulse each cycle, no slip over the 126 cycles after the flag, fb − ref at most
26 ps and vint moving 0.23 mV over the last 40 cycles; outside CI it locked N = 20 in
7.43 µs and N = 23 in 7.38 µs (record coldstart-cosim). The settling run of bench loop at tt (`signoff sim` on 529e93e), from vpreset on
band 4, the band its search deck picked, with the 1 ns reference step at 4 µs:

![lock transient at tt](doc/plots/lock_tt.png)

## What you need

- `signoff`, the project's sign-off tool, on the PATH. `signoff run
  signoff/falix.toml` judges every binding row of the specification at the five
  corners, and `signoff run signoff/prescaler.toml` the drawn prescaler (DRC,
  extraction, LVS and its own row). Each run's last line is the verdict, and only a
  last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is on the list of open items,
  `signoff/pending`, which CI prints.
- ngspice, xschem, Magic, Tcl (tclsh), Python 3 and the SKY130 kit under `$PDK_ROOT`;
  signoff calls Magic, KLayout and netgen for the drawn cells' checks.
  `.ci/run` installs NumPy, SciPy, matplotlib and pytest, and the Debian tools the
  tests call.

## Commands

Two commands set everything up and run on a fresh machine:

    make loop        # the whole loop on transistors at tt (CORNER=ss for another corner)
    make test        # draws the prescaler, then runs the measurement and model tests and signoff
                     # run of signoff/falix.toml, and of signoff/prescaler.toml (the drawn
                     # block) once falix.toml's fault checks begin

`make loop` runs bench `loop_whole`: every leaf cell on transistors, from a preset band
and vint with a 1 ns reference step, to 6.5 µs. It takes about 85 minutes of one core (84.1
in run 3 of doc/runs) and prints ngspice's progress, then the frequency error, the static phase error and its CPU
time. The record of its runs is in `doc/runs/`.

`.ci/run` installs what the tests use, netlists the cells, calls `make test` and prints
`signoff/pending` and each bench run's CPU time beside its budget. Each step runs under
`timeout` and prints its wall time.

Other targets:

| Target | What it runs |
|---|---|
| `make netlist` | xschem leaf cells to `build/netlist/` |
| `make gds` | draws the prescaler's three cells in Magic (`layout/prescaler.tcl`) to `build/layout/` |
| `make layout` | draws them, then `signoff run signoff/prescaler.toml`: DRC (Magic and KLayout), extraction, LVS (netgen), the drawn block's row and its planted fault |
| `make layoutplot` | the picture of the three cells, `doc/plots/layout.png`, with KLayout's Python module |
| `make osc` | bench osc: vmon's trip points, every band over the control window, drift |
| `make prescaler` | benches prescaler (1000 cycles at 1.2 GHz) and prescaler_top |
| `make lockdet` | bench lockdet: the lock detector's window |
| `make cpfilter` | bench cpfilter: pumps, filter and PFD (the pumps' turn-on deck runs in bench pump_on, at every corner) |
| `make coldstart` | bench coldstart: the controller's co-simulation of the cold start at N = 20 with the transistor pumps and the corner's behavioural ring (tt, ss and ff, whose case files hold the ring) |
| `make model` | bench model: the blocks measured at the corner, the oscillator's gains inside one transient, then bandwidth, margin and crossover over N = 20 to 30, and the cold start's lock time |
| `make logic` | bench logic: the controller's Icarus bench around a behavioural loop at the tt, ss and ff case files |
| `make startup` | bench startup: the oscillator from bias_en, and the clock pin's duty and swing |
| `make lockplot` | copies the lock transient of the last bench loop run at tt |

Each of them takes `CORNER=` (default tt) and runs `signoff sim` at that corner.

## Benches and their time

| Bench | What one run simulates | CPU min a run | Budget |
|---|---|---|---|
| osc | vmon's trip points; 8 bands at 6 control points, vprop across its clamp; 3 temperatures; the ring current's noise; the 10 mV supply step | 2.9 to 3.4 (2.7 to 3.2) | 2 |
| prescaler | a trim deck, then one lock deck of 4 × 250 prescaler cycles at 1.2 GHz from one started ring (S = 1, 2, 3 and 0, each loaded under hold) with the bias cell, and a bypass-off quadrature tail; a mismatch sample's run has no tail and trims on the prescaler alone | 13.3 to 15.4; 21.7 at ff; samples 10.8 to 15.2 (13.0 to 15.7; 21.2 at ff; samples 10.9 to 14.1) | 5 |
| prescaler_top | 250 cycles at the top search probe (S = 3), and the front at 1.15 f_ring_max through ring_buf's output stage | 4.2 to 5.4 (3.7 to 4.9) | 2 |
| prescaler_block (`signoff/prescaler.toml`) | the drawn prescaler alone through ring_buf: 1000 output periods at 1.2 GHz with the select stepped and a bypass-off quadrature tail, 250 at 1.15 f_ring_max | 3.3 to 4.1; 5.9 at ff (3.5 to 3.8; 5.8 at ff) | 3 |
| lockdet | the lock detector's window at both inputs | 0.7 to 0.9 (0.7 to 0.8) | |
| loop | oscillator fit, the search deck of falix_core, the settling run (6.5 µs) and the model's reference step, two pre-runs, 20 reference cycles on transistors | 17.4 to 20.9 (19.2 to 22.1) | 5 |
| cpfilter | pumps' currents and match over the window at seven codes, offsets at the codes of 15, 10 and 6 units, PFD reset, the vprop pole | 7.2 to 10.3 (7.9 to 10.1), tt and ss | |
| pump_on | bench cpfilter's turn-on deck, the pumps' turn-on from the first phase detector edge after cp_en, at every corner | 3.3 to 4.6 (3.2 to 3.7) | |
| model | the blocks at the corner (oscillator gains per band, pump currents, R_P, C_P, C_I), the held gains' step decks at three vint of each band the sweep takes, the loop over N, the window and the counts, the cold start, and the noise decks at N = 30's lock point | 11.1 to 14.6 (12.2 to 15.1) | 5 |
| logic | the controller's Icarus bench, 36 cases at each of the tt, ss and ff case files, and the co-simulation at tt | 10.4 (11.3) | |
| coldstart | the controller's co-simulation of the cold start at N = 20 with the transistor bias, pfd, pumps, filter, lockdet and vmon, tt, ss and ff | 5.2 to 5.8 (3.9 to 4.0) | |
| startup | bias, preset, oscillator and outbuf from bias_en on the band nearest 1.2 GHz, boost and fast released by the sequencer | 4.2 to 5.1 (4.6 to 5.5) | |

The CPU minutes are each bench's runs in the clean-clone `.ci/run` of 43ce35c (8 cores,
eight bench runs at once), with those of the run of 8db8098 in brackets. That run took
5448 s: the measurement tests passed beside the sign-off runs (102 s), `signoff/falix.toml`'s
spec checks met 32 of 36 items (4573 s) with only the open items failing, its fault checks
caught the three faults (869 s), and `signoff/prescaler.toml`, started 4575 s after it when
its fault checks began, gave SIGNOFF PASS in 390 s; the signoff step took 5443 of its 6450 s.
The run of 8db8098, with the drawn block two at a time beside the spec checks, took 5354 s
(spec checks 4584 s, fault checks 764 s, the drawn block 865 s). The landing CI of f78ffb0
failed its spec checks after 6167 s of the signoff step; the failed item is not in the part
of its output on record, and its likeliest cause is a bench run past its time limit on a
slower machine (note on sign-off run time). Each bench's limit is now its worst run in the
CI run of 8db8098 times 1.5; bench prescaler's (32 minutes), bench loop's (34) and bench
model's (24) are over the plan's 20 (open list), and `.ci/run` prints the items that
signoff's reports give as not passed at the very end.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with wire-load estimates (the three drawn cells without) |
| `layout/` | `prescaler.tcl`, the Magic script that draws tspc_div2, quad_div2 and phase_mux, and `plot.py`, their picture |
| `spice/` | the levels above (`vco`, `prescaler`, `divider`, `falix_core`) and, in `behav/`, the behavioural blocks of the settling run |
| `benches/` | Tcl benches that `signoff` runs |
| `meas/` | measurement code (Python) and its known-answer tests |
| `rtl/` | the controller (`falix_pkg.sv`, `falix_ctrl.sv`), its Icarus bench and the generator of its case files (`tests/cases/`); see `doc/controller.md` |
| `model/` | the phase-domain model (NumPy, SciPy) and its known-answer tests |
| `signoff/` | the configuration `falix.toml`, the drawn prescaler's `prescaler.toml`, the passive crossings `crossings.toml` (outside CI), the locked limits and `pending` |
| `tests/faults/` | planted faults, each a patch that a check applies to a copy |
| `doc/` | `design_review.rst` (review findings and their tests), `notes/` (design failures met), `attempts/`, `runs/`, `plots/` |
