# Sign-off run time

## Decks run side by side

Seen: bench prescaler at tt (`signoff sim signoff/falix.toml prescaler --corner tt`)
timed out at its 15 minutes with its four lock decks started at once, and bench osc ran
several times slower than alone while the sign-off run had eight benches going.

Cause: signoff gives each bench run one core. A bench that starts its decks side by
side puts four ngspice runs on that core, and with eight runs at once the sign-off run
had up to 38 ngspice processes on 8 cores.

Fix: `::osc::run_all` runs a bench's decks one after the other. Each bench prints its
own CPU time (`cpu_min`) as its last figure, and `.ci/run` prints it beside the bench's
budget.

## Where the prescaler's time goes

Seen: bench prescaler at tt takes about 16 to 19 CPU minutes (four lock decks of about
0.94 µs each, 4 min 40 s each beside three other ngspice runs, plus 1 minute of tuning),
against a budget of 5. Its run times out at 15 minutes under load.

Measured on a 100 ns cut of the S = 0 lock deck at tt (one ngspice, trap, 16.7 ps
maximum step, device bypass, 6,000 time points, about 4 Newton iterations a point).
These scratch runs were started outside signoff, so ngspice ran with its default thread
count (its user time was twice its wall time). They compare the decks with each other,
not with a bench run's one thread:

| Deck | Devices | Equations | Analysis time |
|---|---|---|---|
| as the bench writes it | 541 | 3,024 | 22.4 to 24.1 s |
| without swallow_ctr | 365 | 2,052 | 12.0 s |
| without program_ctr | 383 | 2,149 | 14.4 s |
| without both counters | 207 | 1,175 | 7.2 s |
| KLU in place of the default solver | 541 | 3,024 | 19.6 s |

Loading the devices is about 60 % of the time. The counters are 62 % of the devices
and about 70 % of the time, so the cost follows the device count, and the plan's
budget of about 210 devices for ring, prescaler and counters cannot hold with the
counters of the first cut.

Fix: both counters were made lean (the notes on the swallow counter's cost and on the
program counter give the designs), 541 devices in the deck became 419, and the
prescaler decks take the bias cell's operating point as ideal sources (vref and the two
reference currents, from an operating point of bias with the oscillator as its load),
which leaves 374 devices.
The ring's period over 60 cycles moved by 0.06 % with the ideal sources. The same 100 ns
cut, now with one thread: 16.4 s alone, 18 to 24 s with eight at once.

Bench prescaler then took 12.8 to 13.7 CPU minutes a run at the five corners with seven
to nine bench runs at once (`signoff sim` at each corner, commit ebf8b60 less its CI
change), and at ff one run reached its 15-minute time-out as its last deck ended. `.ci/run`
therefore runs six bench runs at once. The run stays over its budget of 5 minutes, and
`budget.prescaler_cpu` in `signoff/pending` holds the figure.

## Prescaler runs past their time-out in CI

Seen: the CI run of 7d783eb (six bench runs at once) took 80 minutes and ended SIGNOFF
FAIL. 13 of the 21 runs of bench prescaler printed nothing, and the runs that did print
took 12.7 to 14.9 CPU minutes, against 11.5 to 13.8 in the run of c0768cd on this
machine; the others passed the bench's 15 minutes. With no figure at tt, the planted
late-swallow fault's check found `divider_count` failing without the fault too.

Cause: the run's CPU time stood within 10 % of its time-out, and the CI machine ran the
same decks about a fifth slower.

Fix: the record `budget.prescaler_cpu-3` in `doc/attempts/` gives the changes (the KLU
solver, a trim deck in the lock deck's own netlist, shorter spares) and their figures.

## The planted fault's logic run passes its limit

Seen: a clean-clone CI run (of a head whose commits were later lost with its machine) ended
SIGNOFF FAIL with every row as before, because planted fault loss_in_acquire's run of bench
logic passed the bench's 17 minutes: Icarus took 13 minutes, then the co-simulation ran.

Cause: with the fault no case reaches LOCKED, so each of the Icarus bench's cases waits out
its settle limit and the co-simulation runs to its cycle limit. The same run had passed in
the CI run before, so the margin was thin.

Fix: a case ends at its first failed check, whose verdict nothing after it can change: the
bench's waits for a lock or a state, and its watch loops, stop once the case has failed.
With the fault, Icarus ran tt's cases in 126 s against 286 s, with the same 31 failed cases
of 34 (vvp alone on a copy of the tree with the fault), and the whole faulted run of bench
logic took 9.5 CPU minutes (`signoff sim` on that copy) against 17.2; without the fault
every line the bench prints is the same. The bench's limit is the plan's 20 minutes again.

## The landing CI of 882d670 ran out of the signoff step

Seen: the landing CI of 882d670 failed after 6235 s, its signoff step stopped at 5700 s in
the fault checks, as the clean-clone run on this machine had (6150 s). Its bench runs took
up to 1.4 times their CPU minutes in that clean-clone run (bench prescaler 14.1 to 18.4
against 10.6 to 13.3), and a run of one bench at tt on 56a16a4's cells and on 882d670's,
side by side here, took the same time (prescaler 12.9 and 13.5, loop 17.4 and 16.8 CPU
minutes), so the cells did not slow the benches: the machines ran slower.

Cause: the fault checks ran bench model five times for short_rp, two at a time, three waves
of 10 to 13 CPU minutes with the held gains' step decks (about 36 minutes in a faults-only
run on a clean clone of 01e5fea), and loss_in_acquire's bench logic run
waited out every case's limit (17.2 CPU minutes), while the spec checks took 68 minutes.

Fix: short_rp is aimed at the jitter row, judged at ss alone, which the fault moves to 22.6
ps against 15 (one bench model run in place of five); bench logic's cases end at their first
failed check (above); bench cpfilter leaves the pumps' turn-on deck to bench pump_on, which
runs it at every corner (about 2.5 CPU minutes a run at tt and ss); and `make test` runs the
drawn block's configuration beside `signoff/falix.toml`, two bench runs at a time, the two
sharing the test step (signoff 6250 s, the drawn block 1500 s). The benches' time limits
follow the slowest runs of 882d670's two CI runs: prescaler 28 minutes, loop 28,
prescaler_top 9, pump_on 7 and prescaler_block 11 (open list for the two over the plan's
20).

Result: a faults-only run on a clean clone of 6f6288c (`signoff run signoff/falix.toml
--only faults -j 8`) caught the three faults in 16.3 minutes: late_swallow 62 wrong periods
at the five corners, loss_in_acquire 94 failed cases (11.4 CPU minutes), short_rp a jitter
of 22.6 ps at ss. A clean-clone `.ci/run` of 6f6288c on this machine was stopped once its
drawn block had passed (1167 s beside the spec checks): its first five bench prescaler runs
took 19.0 to 21.1 CPU minutes against 11.8 to 12.8 for the same runs of 882d670, and at
that pace the spec checks alone would outrun the signoff step. A clean-clone run of c798e57
ran its first bench prescaler runs at 16.4 to 19.6 CPU minutes, and its run at ff reached
the bench's 28 minutes and was stopped; that `.ci/run` was stopped there. Run afterwards
with one other run beside it (`signoff sim` at ff, no samples), the same ff run took 22.9 CPU
minutes (no wrong period, window margin 337.8 ps), against 18.5 with eight at once in
882d670's clean-clone CI. Bench prescaler's
limit and the signoff step's hold together: a machine on which the ff run passes 28
minutes is about 1.5 times as slow as the one that ran 882d670's clean-clone CI, and on it
the spec and fault checks would run past the step's 6250 s anyway (an estimate: there the spec
checks took 68 minutes, and the fault checks now take about 11 at that pace, from the 16.3
minutes of the faults-only run of 6f6288c here). A first try of that faults-only run,
started without HOME, had its faults' extractions stop with Magic's segmentation fault (exit
-11); `.ci/run` and the Makefile give the tools a HOME.

## The landing CI of f78ffb0 failed its spec checks

Seen: the landing CI of f78ffb0 ended after 6273 s, its signoff step SIGNOFF FAIL on the
spec checks after 6167 s of 6250 with the fault checks passed (772 s). The part of its
output on record starts below the failed items; it gives bench prescaler's runs from ss
sample 4 on at 13.4 to 18.2 CPU minutes, and not bench model's, loop's or cpfilter's.

Cause: not read, since the failed item is not in the part on record. The clean-clone CI
run of 8db8098 here (below) shows the likeliest: its worst runs took 21.2 CPU minutes
(bench prescaler at ff) and 22.1 (bench loop at ff) against limits of 28, 15.1 (bench
model at ss_cold) against 20 and 10.1 (bench cpfilter at tt) against 15, and the landing
machines have run the same benches 1.15 to 1.4 times as long, so a run that passes its
limit fails every row it serves as a time-out.

Fix: each bench's limit is its worst run in the CI run of 8db8098 times 1.5: prescaler 32,
loop 34, model 24, cpfilter 17 (the first three over the plan's 20, on the open list).
`make test` runs the measurement tests beside the sign-off runs (limit 300 s) and starts
the drawn block's configuration when `signoff/falix.toml` begins its fault checks, whose
seven bench runs leave most cores idle once bench prescaler_top's five runs end, with five
bench runs at once (limit 2400 s); the signoff step has 6450 s inside a test step of 6570
s, and the step limits add up to 114.8 minutes. `.ci/run` prints the items that signoff's
reports give as not passed after everything else, where a short log of the run shows
them. Tried and not kept: looser Newton tolerances in the prescaler decks (the record
budget.prescaler_cpu-6): the trim deck's ring then wandered by 1.75 % after 160 periods.

Result: the clean-clone CI run of 8db8098 (bench prescaler's and bench loop's limits
still 28, the drawn block two at a time beside the spec checks) passed in 5354 s: signoff step 5348 s,
spec checks 4584 s (568 CPU minutes of bench runs, 275 of them bench prescaler's, the
eight cores busy until the last four minutes), fault checks 764 s, the drawn block
SIGNOFF PASS in 865 s.
The clean-clone CI run of 43ce35c, with the limits above and the drawn block started with
the fault checks, passed in 5448 s: signoff step 5443 s, spec checks 4573 s, fault checks
869 s with the drawn block's configuration beside them (SIGNOFF PASS in 390 s, five bench
runs at once, started 4575 s into the signoff step). Bench prescaler's runs took about 10 %
longer than in the run of 8db8098 (its tt samples 10.8 to 15.2 CPU minutes against 10.9 to
14.1), so the two spec phases are not a measure of the drawn block's move on their own.
