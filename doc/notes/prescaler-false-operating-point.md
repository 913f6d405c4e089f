# Divider decks: the ring started from a state that is no DC solution

Seen: bench `prescaler` at tt (`signoff sim signoff/falix.toml prescaler --corner tt
--samples 0` on 93481bc, the filtered vtoi and band_dac with `fast` held high through
every divider deck). The trim deck set the ring to 1200.31 MHz, and the lock decks with
S = 0 and S = 2 ran at 1199 to 1200.4 MHz. The decks with S = 1 and S = 3 started the ring
at 3180 MHz, ran at 1448 MHz after 50 ns and 1268 MHz after 90 ns, and were still at
1218.5 MHz after 390 ns, so the bench stopped with a lock deck at 1244.03 MHz. The logs of
those two decks, and of no other, read "Dynamic gmin stepping failed" and "True gmin
stepping completed".

Cause: after failed dynamic gmin stepping, ngspice returned an operating point that does
not solve the circuit. The same deck, stopped after its first time step, gave these node
voltages:

| Node | Lock deck S = 0 | Lock deck S = 1 |
|---|---|---|
| bias enb (inverter input en at 1.8 V) | 0.000 V | 0.763 V |
| band_dac bb2 (inverter input band2 at 1.8 V) | 0.000 V | 0.763 V |
| bias fb (V/R loop's resistor node) | 0.901 V | 0.171 V |
| bias pg (beta multiplier's pmos gate) | 1.130 V | 0.468 V |
| vref | 0.905 V | 0.865 V |
| ivtoi (vtoi's diode) | 1.052 V | 0.870 V |
| vtoi pbf (filtered mirror gate) | 1.052 V | 0.846 V |
| vtoi nbf (filtered sink gate) | 0.667 V | 0.438 V |
| vtoi vrf (filtered common gate) | 0.905 V | 0.845 V |
| vring | 1.185 V | 1.570 V |

Inverters with a rail at their input sit at 0.76 V, and so do the divider's nodes and ck.
The bias cell starts from a disabled state, and vtoi's 109-unit mirror starts with 0.2 V
more gate drive than at the true point, so the ring runs at more than twice its frequency
until the bias and the mirror gates have settled. The four lock decks differ only in P, S
and their length, so the trim deck measured a ring that the failing lock decks never had.
A `.nodeset` of the bias and vco nodes at the S = 0 values did not change the S = 1
deck's result, because the failure is global and the true gmin stepping leaves every node.

Fix (bench prescaler, also used by bench prescaler_top): a bias point deck holds the
lines of bias and the vco exactly as the divider decks do, without the divider and
outbuf, with `fast` high and the ring's `.ic`. Its operating point (which must not need
failed gmin stepping) gives every node of bias and the vco, 57 nodes, to each divider
deck as `.ic`. ngspice then holds those nodes at the operating point even when the
divider's part of the solve fails, and releases them when the transient starts. With
the S = 0 values as `.ic`, the S = 1 deck above started at 1209 MHz and ran at 1201.2 MHz
from 20 ns, after the same failed gmin stepping.

`fast` is high for the first 40 ns of every divider deck and low after that. While the
ring starts, vring falls from its operating point and kicks the filtered gates through
the mirrors' gate-drain capacitance, and the bypass lets them recover. The switches open
before the trim deck's measured periods and before the end of each lock deck's entry, so
the judged cycles run with the filters as in the core. A lock deck whose log reads
"Dynamic gmin stepping failed" is noted, and every lock deck's ring, over its first 56
periods after the entry, must run within 0.5 % of the trim deck's frequency, or the
bench stops.

## Results

Runs of `signoff sim signoff/falix.toml prescaler --corner C --samples 0` on 52e60e9:

| Corner | miscounts | window_margin_ps | f_tune_mhz | f_lock_mhz (lowest, highest) | Started ring against the trim deck | Decks with failed gmin stepping | cpu_min |
|---|---|---|---|---|---|---|---|
| tt | 0 | 249.57 | 1203.42 | 1202.14, 1206.05 | -0.08 to +0.25 % | lock S = 1 | 16.87 |
| ss | 0 | 129.22 | 1204.61 | 1201.0, 1206.4 | -0.24 to -0.08 % | lock S = 2 | 13.18 |
| ss_cold | 0 | 116.12 | 1204.33 | 1202.5, 1207.8 | +0.14 to +0.42 % | trim, lock S = 0, 1, 3 | 16.62 |
| ff | 0 | 350.35 | 1201.07 | 1198.5, 1201.5 | -0.20 to +0.07 % | trim, lock S = 0, 1, 2 | 15.25 |
| ff_hot | 0 | 326.19 | 1196.25 | 1189.3, 1198.7 | -0.06 to +0.18 % | lock S = 3 | 12.46 |

The trim deck now reads 0.2 to 0.3 % above the oscillator decks (1203.42 against
1199.86 MHz at tt), because the oscillator decks start with `fast` low from their own
operating point and the divider decks open the bypass after the ring has started. At ff
the first trim deck read 0.30 % above the oscillator decks and 0.40 % above 1200 MHz, so
the bench tuned once more by that ratio. The lock decks are judged against 1200 MHz
within 1 % and against the trim deck within 0.5 %.

Once `fast` is low, the filtered gates hold their charge, and the ring's frequency wanders
by 0.2 to 0.4 % over a deck at tt. At ff_hot it drifts down: the S = 3 deck ran at 1197
MHz after its entry and at 1184 to 1186 MHz over its last 150 ns, and its judged cycles
averaged 1189.3 MHz, 0.9 % below 1200 MHz and inside the bench's 1 % by 0.1 %. The cause
was not traced in the time available. A likely one is the leakage of the open bypass
switches at 125 C, which would move each filtered gate with the filter's time constant,
estimated at about 25 us (2.3 MOhm on about 11 pF), so that the decks see only its start.

Prescaler_top at tt on 52e60e9 (its search deck starts from the same bias point):
`search_miscounts` 0, `front_lost_edges` 0, search window margin 130.9 ps, cpu_min 3.93.

## Start-up from bias_en with the filtered cells

Bench `startup` at tt on 52e60e9 missed its row `osc_start`: `stall_periods` 3.06 against
at most 2, the same figure as on 73abdd0 (note on the oscillator's start). Its pin rows
were met (`out_duty_pct` 49.60, `out_swing_v` 1.815). On the same commit,
`stall_periods` was 3.99 at ss, 2.35 at ff, 3.05 at ss_cold and 1.00 at ff_hot. At tt the first ck rises come at 95.3,
97.5, 99.4, 102.0 and 104.5 ns, so the third period (2.54 ns) follows one of 1.93 ns.
vtoi's diode node ivtoi falls from 1.74 V at 10 ns to 1.30 V at 80 ns, 1.13 V at 120 ns
and 1.07 V at 200 ns (1.052 V settled), because the bias cell's 40 uA output slews the
mirror gates and the filter capacitors through the closed bypass. vring is 0.60 V at
80 ns and 1.08 V at 200 ns. The slow start is in the cells and not in the bench, so it is
not changed by the divider decks' fix.

The filtered vtoi and band_dac, their `fast` port, bias's native V/R follower and the
divider decks' fix above are therefore not in this tree. They stay in the history of
53ffb7b, which also gives bench model's vtoi its `fast` input: without it, bench model's
.ac deck failed at tt and ss, because it instantiated vtoi with the old ports.

## Late starts at ff (clean-clone CI run of 57449f9)

Since b5ce73d the tree holds the filtered cells and the bias point deck above. The clean-clone CI
run of 57449f9, before it, read lock decks at ff (S = 0 to 3) whose ring ran only from 19.6
ns, and lock decks at ff_hot (S = 1 and 3) whose ring ran only from 30.4 ns.

Seen: 57449f9's own trim deck and lock decks S = 1 and S = 3 at ff, built by that commit's
deck procedure from its netlists and run outside signoff with one thread and no
spiceinit, as signoff runs them (first 60 ns of each lock deck). The trim deck's ring ran
from 19.5 ns and lock deck S = 3's from 19.50 ns (ck rises at 0.33 and 1.04 ns, then
nothing until then), while lock deck S = 1's ran from 0.48 ns. Lock deck S = 0, run with
ngspice's default thread count, ran from 19.55 ns. Each late deck's log reads "Dynamic
gmin stepping failed" and "True gmin stepping completed"; the deck that started on time
has no such line. At lock deck S = 3's operating point, bias's enable inverter (input en
at 1.89 V) sat at 0.799 V and band_dac's select inverters (inputs at a rail) at 0.80 to
0.82 V, against 0 V and the rails in deck S = 1. From there:

| Node | Operating point | 3 ns | 10 ns | 19 ns | 59 ns |
|---|---|---|---|---|---|
| ivtoi (vtoi's diode) | 0.875 V | 0.904 V | 1.053 V | 1.094 V | 1.105 V |
| vtoi nb (sink gate) | 0.774 V | 0.804 V | 0.746 V | 0.720 V | 0.698 V |
| vring | 1.659 V | 0.489 V | 0.266 V | 0.792 V | 1.000 V |

Cause: the deck's operating point, as in the tt case above. After failed dynamic gmin
stepping, the returned state has the inverters of bias and band_dac near mid-rail, vtoi's
mirror gates 0.23 V below their settled value and its sink gate 76 mV above it. The sink
then leads the source, vring falls to 0.27 V within 5 ns, and the ring stands still until
the mirror gates have moved to their settled values and vring has climbed back to about
0.8 V. Which deck takes that solver path changes with small differences between decks (the
program's sources, the frequency that sets the step), so that some swallow values started
late and others did not. The same procedure at ff_hot, at the trim's point (band 2, vint
0.8906 V), reached its operating point without gmin stepping and started at 0.45 ns in
the S = 1 and S = 3 decks, so the 30.4 ns starts of that CI run were not reproduced.

Fix: in the bench, and no cell is changed. The bias point deck's operating point holds every node of bias and the vco in the
divider decks (section "Fix" above). With it the lock decks still need failed dynamic
gmin stepping at ff, but the ring starts from the settled mirror gates: in the clean-clone
CI run of 4c749b9 every ring of the 21 runs started by 0.4 to 0.7 ns, and the one lock
deck of `signoff sim signoff/falix.toml prescaler --corner C --samples 0` started at
0.5 ns at ff (6e53557) and at 0.4 ns at ff_hot (db86107). A start too late for the lock deck's first span leaves fewer ck periods
than its judged cycles need, and the bench then stops instead of judging them. vtoi's difference of two large currents, which turns such a start
into a collapse of vring, remains (review R36).
