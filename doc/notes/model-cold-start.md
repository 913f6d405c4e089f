# model: the cold start above its lock-time budget, and pump rows of wrapped codes

## Pump rows of wrapped codes in bench model

Seen: bench model on e3eb65a and 639ca4d wrote pump rows for codes 4 to 9 while the pump
cells were still of 3 bits, so codes 8 and 9 were measured as 0 and 1 (at tt and
vout = vpreset the integral pump gave 3.95 µA at code 4 and 2.64 µA at "code 8"), and
bw_min fell at N = 28 at every corner of those runs (1.157 MHz at tt).

Cause: the model's code rule moved to the 4-bit pumps before the cells did.

Fix: the 4-bit pump cells (529e93e), whose rows bench model now measures. The table below
was made before them, on those runs' inputs with every pump row converted to the 4-bit
codes (I_unit = I / (8 + (code mod 8)) averaged over the measured codes at each vout, and
code k giving (6 + k) I_unit). On the 4-bit cells, bench model (`signoff sim` on a300775)
prints lock_time_us 7.05 at tt and ss, the same as the converted inputs gave.

## Lock time above the plan's budget

Seen: `python3 -m model coldstart` at 639ca4d on the converted inputs, with lockdet's
window from bench lockdet's figures at each corner, over N = 20 to 30 and eight
positions of the band comb within one band step (88 cases a corner, about 2.5 s of CPU):

| Corner | lock_time_us | Worst case | N = 30, d = 0 (µs) | Cases at 7.05 µs |
|---|---|---|---|---|
| tt | 7.050 | N 23, d −0.82 %, band 1 | 5.250 | 7 |
| ss | 7.050 | N 21, d 0, band 1 | 5.250 | 8 |
| ff | 7.050 | N 20, d +2.87 %, band 0 | 5.250 | 1 |
| ss_cold | 6.250 | N 20, d −0.80 %, band 1 | 5.250 | 0 |
| ff_hot | 7.050 | N 21, d −0.86 %, band 0 | 5.250 | 12 |

Every case locks, within the specification's 8 µs and above the plan's 6.8 µs budget.
The lock flag can only rise at the end of a count window, so the times fall on a grid:
ACQUIRE begins at 3.65 µs after three probes or 4.65 µs after four, and the flag follows
0.8, 1.6 or 2.4 µs later. Every 7.05 µs case takes the fourth probe (its search ends
between bands 0 and 1) and locks at the third window. Its loop runs clean from 5.825 to
6.125 µs, while a flag at the second window (6.25 µs) needs clean cycles from 5.80 µs.
At N = 20 to 24 the trimmed integral codes are 0 to 4 (6 to 10 units) at tt, ff and
ff_hot, against 10 to 12 units by the rule of N. The same code with both pumps set by the
rule of N instead of `trim_codes` locks every tt and ff case by 6.25 µs, and ss keeps
7.05 µs at N = 20 and 21.

Cause: the fourth probe (1 µs) and the window grid (0.8 µs) together with a slower
integral path at low N.

Fix: none in this change. The budget item stays open.

## Agreement with bench logic

At d = 0 with the codes of N (6 + code = ceil(N/2), the currents of the RTL's 3-bit
codes), the model gives bench logic's windows on the band tables, currents and lockdet
windows of bench logic's case files, tests/cases/tt.txt, ss.txt and ff.txt (bench logic
on 15b8c5b):

| Figure | tt | ss | ff |
|---|---|---|---|
| N = 20, model (µs) | 6.25 | 7.05 | 6.25 |
| N = 20, bench logic (µs) | 6.14 | 6.94 | 6.14 |
| N = 30, model (µs) | 5.25 | 5.25 | 4.45 |
| N = 30, bench logic (µs) | 5.25 | 5.25 | 4.45 |

The 0.11 µs between them at N = 20 is where the two start the clock. The model starts at
the reset's release, and bench logic's cold-start cases at N ≠ 30 start after their write
of N in BIAS, 4.5 reference cycles later. At N = 30 there is no write and the two agree.
Bench logic also uses a 200 ps PFD reset, a vprop clamp of 0.25 V and a preset that settles
with 80 ns. The model has no vprop clamp and sets vint to vpreset at once. A 210 ps reset
given to the model (pfd_reset_s) moved one tt case from 6.25 to 5.45 µs and left the worst
at 7.05 µs.
