# supply_pushing, attempt 4: the supply canceller, sized, in vtoi (not landed)

Changed (commit f046c1f, taken back in the commit after it): attempt 2's sink drawn into vtoi (`xschem/vtoi.sch`):
RC, a res_high_po of W = 1.41, L = 16.4 (4.8 kOhm), from vdd through MCE into the nmos
diode MCD (16/2), mirrored 1:1 by MCS (16/2), which sinks from iout. MCE, an lvt pmos
128/0.35 on ibias, turns the branch off with the bias cell. MPC grew from 109 to 123 units
to give the ring back the canceller's current (about 140 uA). RC's length was set from two
scratch runs (study devices in the oscillator deck, without MCE):

| RC (W = 1, MPC 123 units) | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| L = 11 | -12.4 | +36.6 | -65.6 | +44.4 | -42.9 |
| L = 11.5 | -4.2 | +41.9 | -54.5 | +51.9 | -35.6 |

With MCE in the branch, the drawn cell at W = 1.41, L = 16.6 gave +55.8 at ss_cold and
-48.4 at ff; L = 16.4 centres the two.

Run: `signoff sim signoff/falix.toml osc --corner C` at the five corners on the drawn cell
(L = 16.4), and bench startup at tt, ss and ff_hot (at ss_cold and ff on L = 16.6).

| Corner | Pushing (MHz/V) | Before (CI run of 792a43c) | fmax (MHz) | fmin (MHz) | osc power (mW) |
|---|---|---|---|---|---|
| tt | -1.9 | +204.6 | 1621.6 (1685.4) | 470.5 (559.5) | 4.98 (4.39) |
| ss | +44.9 | +199.5 | 1349.4 (1389.7) | 471.4 (527.4) | 3.99 (3.48) |
| ff | -52.0 | +237.2 | 2015.0 (2112.6) | 486.2 (617.3) | 6.45 (5.64) |
| ss_cold | +53.8 | +251.3 | 1371.8 (1434.2) | 390.4 (466.9) | 4.07 (3.51) |
| ff_hot | -31.9 | +179.3 | 1822.5 (1884.6) | 593.7 (685.7) | 6.21 (5.52) |

Result: supply_pushing met at the five corners (at most 60 MHz/V), with 6 to 8 MHz/V of
margin at ss_cold and ff. The canceller's transconductance is set by a resistor and the
sources' output conductance by the devices, so the two spread differently over corners:
ss_cold wants about 25 % more cancellation than ff gets right, and no single length
centres both closer. The passive crossings (res low and high) are not run; a low resistor
at ff would cancel more than the 60 MHz/V allows, which the crossings' run (issue on the
evidence and the divider) is to show. Cost: 0.5 to 0.8 mW more in the oscillator (MPC's
extra units and the canceller's branch), startup's vring_hold at ff_hot 56.5 % against 50
(66.3 % before). The reach margin at ss is 3.2 % (3.3 % before).

The loop's gains move with the ring's current: bench model on the drawn cell (`signoff
sim` at the five corners) gives bandwidth_high 2.95 MHz at ff against 3.0 (2.72 at tt,
2.20 at ss), phase margin 57.6° at ff_hot and jitter 7.78 ps at ss; bench loop at tt meets
every row with 7.19 mW for the whole PLL. The pump-code table was not refitted to these
gains.

In the clean-clone `.ci/run` of f046c1f (stopped after its spec step) every row of the
osc, startup, prescaler, prescaler_top and model benches was met at every corner and
sample, with the figures above, bandwidth_high 2.95 MHz at ff and phase margin 57.6° at
ff_hot. Bench loop failed at ff: its first transistor pre-run started the ring 24 374 ppm
slow of the settled target (the oscillator fit's largest error was 2356 ppm), the second
left it 497 ppm slow, and over the transistor run's 550 ns vint's per-cycle change never
crossed zero, so the run's rest error and the rows lock_count, lock_correction,
static_phase_error and power gave no value. At tt, ss, ss_cold and ff_hot the loop rows
were met (power 7.19 mW at tt). The cause at ff is not found. The cell is taken back, and
the row stays open with its figures of the CI run of 792a43c (179.3 to 251.3 MHz/V). Next:
bench loop at ff on the canceller, from the pre-run's start, before the cell comes back.

A slip on the way: MCE was first drawn as an lvt pmos of L = 0.15 µm, which the kit's
pfet_01v8_lvt has no bin for (its shortest length is 0.35 µm); bench osc and bench startup
at ss_cold and ff stopped at their first deck with ngspice's "could not find a valid
modelname". MCE became 128/0.35.
