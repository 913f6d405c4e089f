# Loop: the transistor run's vint never turned where the ring drifted under the loop

Seen: in the clean-clone CI run of 8fd8c32, bench loop's transistor run at ff and ss_cold
stopped on "rest error: vint's change never crosses zero over the cycles", so every row of
the bench went unmeasured there. At ff every judged cycle had fb 104 to 555 ps early and
lowered vint; at ss_cold the same from 26 to 778 ps. The tree was the pumps' fix with the
fixed leg's gate tied straight to ibias and nd. With that gate back behind an always-on pass
gate, as in the cells before the fix, ss, ff, ss_cold and ff_hot crossed their rest, and tt
did not: fb led from the third cycle on (−13 to −107 ps, then −424 to −39 ps after the
300 ps step) with vint falling 0.13 mV a cycle where it settled (`signoff sim` of bench loop
at the five corners on the tree of this fix).

Cause: the ring drifts under the loop. In the pre-runs, with vint and vprop held, its
frequency moved by up to 2000 ppm within 100 ns, at ff upward from 700 to 2400 ppm in the
second pre-run, so the pre-runs' aim lands up to 0.2 % off and the run starts on a ramp.
A loop that follows a frequency ramp holds a steady phase error at which its integral pump
still moves vint every cycle, so every cycle moves vint one way and the rest, where vint's
change per cycle crosses zero, lies past all of them. Where the run lands depends on the
whole history of the settling run and the pre-runs: the pumps' faster start after the fix,
and the fixed leg's gate coupling the switch node into the bias cell's sink without its
pass gate, moved it enough to lose the crossing at ff and ss_cold.

Fix: the fixed leg's gate is back behind an always-on pass gate in both pumps. Where every
judged cycle moves vint one way, `meas rest --max-past-ps` takes the rest as the root of a
straight line fitted through the cycles, and refuses it when the line falls with the phase
error, its root lies among the cycles or on the side their changes rule out, or more than
the given distance past them. Bench loop allows 30 ps, the strip about the rest in which
wrong_corrections judges no cycle, and prints `run_rest_past_ps` (0 where the cycles cross
the rest, when it also prints the bracket). At tt the rest is then 21.3 ps, 15.6 ps past
the cycles, with no wrong correction; the CI run of 8fd8c32's ff and ss_cold runs would
still be refused, their roots 150.7 and 35.7 ps past the cycles. The drift itself is not
mended (review R34, the oscillator's gain the loop sees).
