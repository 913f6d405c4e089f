# Bench prescaler: two faults of the bench seen in the sign-off run

Seen: `signoff run signoff/falix.toml` (`.ci/run` on a clean clone of commit 61fce43).

1. ss, mismatch sample 8: the bench stopped in its front run ("0 input edges in the
   window"). The ring's 20-80 % edge times, taken by `.meas ... TRIG ... RISE=20 TARG
   ... RISE=20`, came out as 715 ps and −607 ps: the ring's first edge from its `.ic`
   crossed one level and not the other, so counting each level from the start paired
   edges a cycle apart, and the drive source got impossible ramps.
   Fix: the 20th crossing of one level and the nearest crossing after it of the other
   (three candidates measured).
2. Planted fault late_swallow at ss_cold: in the S = 1 run the pointer never stepped;
   the window measure rightly found no select change, and the bench stopped, so the
   fault showed as a bench error rather than as miscounts ("a crash is no catch"). At
   the other four corners the fault gave 78 to 125 miscounts.
   Fix: a run whose pointer never steps still reports its miscounts; window_margin_ps
   (and t_path_max_ps) is then not printed, with the reason on stderr, so its row fails
   as not measured. Any other failure of the measure still stops the bench.

## The lock deck ran out of clock at ss_cold

Seen: bench prescaler at ss_cold (`signoff sim signoff/falix.toml prescaler --corner ss_cold
--samples 0`), the first version of the split bench. The S = 0 deck held 249 of its 250
judged prescaler periods, and `meas divider` stopped the bench because the clock ended
first.

Cause: each deck was timed for the skip, the judged cycles and a spare of eight prescaler
cycles (27 ns) from a 3 ns start. That deck ran with KLU, which starts the ring some 30 ns
late at ss_cold (see the note on the benches' run time), so the spare was used up.

Fix: KLU is no longer used, and the spare is sixteen prescaler cycles.

## fb counted on a ck edge at ff_hot

Seen: bench prescaler_top at ff_hot (search deck, band 7 at vpreset, 1638.7 MHz) printed
search_miscounts = 19 with no wrong prescaler period and a window margin of 102.8 ps. The
fb periods alternated between 28 and 30 VCO periods.

Cause: fb was counted against the clock column chosen for pout. fb follows pout by the
program counter's delay, and at 1.64 GHz its rise lay within 0.01 T of a ck rise, so each
count could go either way. Counted against ckb, every fb period of that run was 29.

Fix: the clock column for fb is chosen from fb's own rises, in the same way as for pout.
