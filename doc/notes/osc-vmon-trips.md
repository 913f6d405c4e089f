# vmon: trip points up to 100 mV inside their targets

Seen: bench `osc` (`signoff sim signoff/falix.toml osc --corner tt,ss_cold,ff_hot,ss,ff
-j 2`) read vmon's low trip at 0.425 to 0.472 V and its high trip at vdd - 0.41 to vdd -
0.50 V. vmon must flag vint below 0.40 V and above vdd - 0.40 V, each within 30 mV over the
corners, and the window it sets bounds every reach.

Cause: the threshold string tapped vdd/4 and 3vdd/4, 0.45 V from each rail at 1.8 V.
Moving the high tap to 7vdd/9 alone was not enough, because the high comparator's nmos
pair then went into triode at ss_cold: its tail node followed vint down by only one small
Vgs, while the pmos mirror's diode sat at vdd - 1.15 V, and vhigh never switched.

Fix: a 2 : 2.5 : 2.5 : 2 string (taps at 2vdd/9 and 7vdd/9, 0.40 V from each rail at 1.8 V)
and a narrow, long high-comparator pair (0.5/4 instead of 2/1), whose larger Vgs keeps the
pair saturated. Result, same command:

| corner | vmon_low_v | vmon_high_v | vdd - vmon_high_v | reach_margin_pct |
|---|---|---|---|---|
| tt | 0.3988 | 1.3963 | 0.4037 | 9.28 |
| ss_cold | 0.3803 | 1.3507 | 0.3593 | 8.55 |
| ff_hot | 0.4172 | 1.4367 | 0.4533 | 9.24 |
| ss | 0.3778 | 1.3247 | 0.3853 | 2.76 |
| ff | 0.4193 | 1.4681 | 0.4219 | 18.29 |

The low trip now holds 0.40 V within 23 mV. The high trip still misses its 30 mV at two
corners, by 11 mV at ss_cold (the comparator's offset rises cold) and by 23 mV at ff_hot
(it falls hot). The other rows held: fmin_mhz 691.30 at ff_hot (limit 800), fmax_mhz
1370.1 at ss (limit 1200), overlap_min_pct 29.81 at ff_hot (limit 1), drift_pct 0.91 to
2.15.
