# vtoi: proportional gain fell with the split pull-up

Seen: bench `osc` (`signoff sim signoff/falix.toml osc --corner tt,ss_cold,ff_hot -j 2`)
gave kvco_prop_mhz_per_v 403.35 (tt), 359.31 (ss_cold) and 404.03 (ff_hot) after the
ring's split pull-up, against 465.92, 401.04 and 492.32 before. The loop's pump currents
were set against the earlier gains.

Cause: the split ring's frequency moves about 13 % less for a given change of its current,
so the same vtoi transconductance gives less frequency a volt.

Fix: RP 5.5 um long instead of 8. A DC sweep of vtoi (design deck, tt, iout at 1.05 V) gave
372 uA/V about vprop = vref against 318, and the current still clamps within 0.25 V on
either side, because the clamp is the tail current I0p. Result, bench `osc` at the five
corners (`--corner tt,ss_cold,ff_hot,ss,ff -j 2`): kvco_prop_mhz_per_v 467.53 (tt), 418.95
(ss_cold), 454.66 (ff_hot), 313.39 (ss) and 644.72 (ff).
