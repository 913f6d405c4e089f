# FALIX

FALIX is a 0.8 to 1.2 GHz integer-N core-clock PLL on SKY130 at 1.8 V ± 5%, −40 to
125 °C, one in each cluster of a many-core accelerator. It multiplies a 40 MHz
reference by N = 4P − S (N = 20…30) through a glitch-free phase-switching 4/3
prescaler with reverse switching and no retiming, a charge-pump loop with separate
integral and proportional paths, and a three-stage pseudo-differential ring with a
3-bit band DAC. This repository holds its transistor-level design (xschem leaf cells,
SPICE levels above them), its benches and its measurement code.

## Block diagram

```
 ref 40 MHz ──►┌─────┐ up/dn ┌─────────┐ Iint ┌──────────┐ vint ┌──────┐ Iring ┌──────────┐ ck ┌────────┐ out
               │ pfd │──────►│ cp_int  │─────►│loop_filter│────►│ vtoi │──────►│ ring +   │───►│ outbuf │──► 0.8-1.2 GHz
   fb ────────►│     │──────►│ cp_prop │─────►│ CI, RP‖CP │────►│      │   ┌──►│ ring_buf │    └────────┘
        ▲      └─────┘       └─────────┘ Ip   └──────────┘ vprop└──────┘   │   └──────────┘
        │                                      vint ─► vmon ─► vlow, vhigh  │ band_dac (band[2:0])
        │   ┌────────────────┐  sel[1:0] ┌─────────────────────────────────┐│       │ ck
        └───│ program_ctr (P)│◄── pout ◄─│ prescaler: tspc_div2 → quad_div2 │◄───────┘
            │ swallow_ctr (S)│──────────►│ → phase_mux (Gray tree)          │
            └────────────────┘           └─────────────────────────────────┘
 bias (beta multiplier + start-up): reference currents, vref, vpreset
```

## Results

Every figure below is from one `signoff run signoff/falix.toml` (`.ci/run` on a clean
clone of commit 61fce43, 8 cores), read from its report and its benches' logs; all
cells are schematics with estimated wire loads (nothing is drawn yet). That run ended
SIGNOFF FAIL, on two faults of the prescaler bench (not of the circuit), both since
mended: at ss mismatch sample 8 its 20-80 % edge-time measure of the ring paired edges
a cycle apart, and under the planted late-swallow fault at ss_cold it stopped where the
pointer never stepped instead of reporting the miscounts. The notes on the prescaler
bench give both; the verdict of the current commit is CI's. Rows that the model or the controller judge are not built
yet and stand in `signoff/pending`.

| Row (specification) | Limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output range, low: `osc.fmin_mhz` | ≤ 800 MHz | 513 | 503 | 539 | 350 | 734 |
| Output range, high: `osc.fmax_mhz` | ≥ 1200 MHz | 1668 | 1398 | 2074 | 1311 | 2027 |
| Band overlap: `osc.overlap_min_pct` | ≥ 1 % | 31.8 | 26.7 | 36.5 | 38.5 | 25.4 |
| Divider, 1000 prescaler cycles at 1.2 GHz: `prescaler.miscounts` | 0 | 0 | 0 | 0 | 0 | 0 |
| The same over 8 mismatch samples (since dc8ab76 only `make prescaler-mc`; open in the sign-off run) | 0 | 0 (8 of 8) | 0 (7 of 8; sample 8 stopped on a bench fault) | | | |
| Top search probe, 250 cycles: `prescaler.search_miscounts` | 0 | 0 | 0 | 0 | 0 | 0 |
| Front at 1.15 f_ring_max: `prescaler.front_lost_edges` | 0 | 0 | 0 | 0 | 0 | 0 |
| Swallow window margin (nominal) | | 254 ps | 134 ps | 351 ps | 121 ps | 326 ps |
| Swallow window margin, mean − 3σ of 8 samples | ≥ 0 ps | 249 ps | 128 ps (7 samples) | | | |
| Lock: `loop.freq_error_ppm` | ≤ 100 ppm | 1.9 | 2.2 | 1.2 | 1.1 | 1.9 |
| Static phase error: `loop.static_phase_error_ps` | ≤ 120 ps | 6.7 | 15.2 | 1.7 | 37.0 | 2.0 |
| Reference spur at 1.2 GHz: `loop.ref_spur_dbc` | ≤ −33 dBc | −48.8 | −53.9 | −44.5 | −71.1 | −47.4 |
| Power at 1.2 GHz: `loop.power_mw` | ≤ 14 mW (tt) | 5.60 | | | | |
| Model against transistors | ≤ 20 % | pending: no model yet | | | | |
| Bandwidth, phase margin, lock time, jitter (model) | | pending: no model yet | | | | |
| Controller bench, co-simulation, flow | | pending: no controller yet | | | | |

Also from that run, for the designer: the oscillator's half-span is at least 13.3 %
(ff_hot) and its band step 5.2 to 12 %; K_I at 1.2 GHz is 611 MHz/V at tt (449 at ss,
831 at ff); the lock run's power is the whole PLL with the 200 fF pin load. The design
review R6 pole (`make review-r6`) is 22.5 MHz at tt and 16.8 MHz at ss. CI's wall time
on 8 cores: `make test` took 3,223 s (54 min) in that run, while other simulations shared the cores for part of it.

Run time on a slower machine. The same benches run several times slower on the
machine of the later runs, and there the whole sign-off came to about 3,000 CPU
minutes, beyond CI's two hours on 8 cores (the note on the sign-off run time gives the
measurements). Since commit dc8ab76 the transient decks run with device bypass (24 %
faster, 0.02 % in the ring's frequency), the loop's lock run ends at 4.0 µs, the planted
late-swallow fault is caught by design review R4's short test (`make r4`) instead of a
rerun of bench prescaler at five corners, and the prescaler's mismatch samples run only
with `make prescaler-mc` (about 15 CPU-hours): the sign-off run leaves the two rows
under mismatch open in `signoff/pending`, with the last figures of samples 1 to 3 at tt
(clean-clone run of 539ae00: no miscount, window margins 255.3, 254.8 and 255.2 ps).
Bench prescaler's lock run is now four decks run at once, one for each swallow value.
Not yet seen: a whole `.ci/run` within two hours on this machine. A clean-clone run of
1a1953d was stopped after 63 minutes of its sign-off run, with bench loop not yet
started (signoff starts the benches in the order of the specification's rows) and every
prescaler run stopped on a fault of the bench, fixed in 541f783; its lock runs had no
wrong period at tt, ss and ff, with window margins of 255.7, 134.7 and 352.7 ps. Bench
prescaler at tt on 541f783 (`signoff sim`) took 23 minutes, where it took about 100,
with no miscount, a 255.71 ps window margin, no wrong search period and no lost front
edge. The note on the sign-off run time gives the rest.

The lock transient at tt (bench `loop`, `signoff sim signoff/falix.toml loop --corner
tt` at commit acacd93; the picture is written by the bench through `python3 -m meas
lockplot` and copied by `make lockplot`): the loop starts from power-up with vint held
at the oscillator's value, acquires from the reference's arbitrary phase within about
1 µs, takes the 1 ns reference step at 2 µs without a cycle slip and settles by 3 µs;
up and dn pulse in each of the last 40 reference cycles.

![lock transient at tt](doc/plots/lock_tt.png)


## What the project needs

- `signoff`, the project's sign-off tool (on this machine's PATH): `signoff run
  signoff/falix.toml` judges every binding row of the specification. Its last line is
  the verdict, and only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
  means every failure is on the list of open items, `signoff/pending`.
- ngspice, xschem, Tcl (tclsh), Python 3 with NumPy, SciPy, matplotlib and pytest, and
  the SKY130 kit under `$PDK_ROOT`.

## Commands

Two commands set everything up and run on a fresh machine:

    make loop        # the closed loop on transistors at tt (CORNER=ss for another corner)
    make test        # measurement-code tests, then signoff run signoff/falix.toml

`.ci/run` installs the Python packages and the Debian tools that the tests use and
calls `make test`. Other targets: `make netlist` (xschem cells to `build/netlist/`),
`make prescaler` (the divider bench), `make osc` (the oscillator bench), `make
cpfilter` (pumps, filter and PFD bench). Later issues add `model`, `layout`, `logic`,
`sweeps` and `datasheet`.

## Layout of the repository

| Folder | What |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with wire-load estimates |
| `spice/` | the levels above: `vco`, `prescaler`, `divider`, `falix_core`; `spice/behav/` holds the behavioural stand-ins used to close the loop first |
| `benches/` | Tcl benches run by `signoff` (`loop`, `osc`, `prescaler`, `cpfilter`) |
| `meas/` | measurement code (Python) and its known-answer tests |
| `signoff/` | the configuration `falix.toml`, the locked limits and `pending` |
| `tests/faults/` | planted faults, each a patch that a check applies to a copy |
| `docs/` | `review.md` (review findings and their tests), `notes/` (design failures met), `attempts/` |
