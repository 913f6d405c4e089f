# vtoi: integral gain short of the plan at ss

Seen: bench `osc` after the ring's split pull-up (`signoff sim signoff/falix.toml osc
--corner ss`) gave kvco_int_mhz_per_v 367.05 at 1.2 GHz, 0.31 of f a volt against the
0.37 that the frequency plan asks at ss, and reach_margin_pct 0.27. Band 7 serves 1.2 GHz
at ss, and its reach from vpreset to the window's top was 13.18 %.

Cause: the top band's reach is vtoi's span over the ring's whole current, which band 7's
DAC current makes largest. RI alone could not be shortened, because the common gate's tail
I0x then came within reach of the largest I_RI and the gain fell at the window's top.

Fix: RI 7.0 um long instead of 8.5, I0x 30 units higher, and IC 28 units higher, which also
lowers the base current by 2 units to keep band 0 well below 800 MHz at ff_hot. Result at
ss, same command: kvco_int_mhz_per_v 443.47 (0.3696 of f a volt), reach_high_pct 14.42,
reach_margin_pct 1.27. Attempt 2 at row drift_hold records all five corners.
