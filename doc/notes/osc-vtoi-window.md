# vtoi: integral gain collapsed near the top of the window at ss_cold

Seen: a DC sweep of vtoi with bias (vint 0.3..1.6 V, iout held at 1.0 V; a design deck,
not a project bench) at ss_cold: the gain fell from 332 uA/V at 0.45 V to 202 uA/V at
1.25 V and 18 uA/V at 1.45 V, inside ss_cold's window (vmon trips at 0.43 and 1.30 V).

Cause: s2, the common gate's source, sat at 0.13..0.23 V at ss_cold; the I0x tail
(4/1 nmos) was in triode there, so its current fell as vint rose and the common gate
turned off early.

Fix: the tails 8/1 wide (lower Vdsat), the common gate lvt and 80 um wide, I0x from 55 to
70 units (with RI 8.5 um, see osc-range.md). The same sweep on the committed cells
(8e9ea9f) gives at vint 1.25 V: 324 uA/V (ss_cold, 399 at 0.45 V), 392 (tt), 504 (ff).
