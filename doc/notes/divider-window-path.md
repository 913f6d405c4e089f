# Divider: the swallow path did not fit the window

Seen: a development deck (spice/divider.sp on a 1.2 GHz PULSE clock, P = 8, S = 3) with
the first cut of phase_mux and swallow_ctr. Path from phase k's fall at the mux input to
the last select change: 847 ps at tt (window margin T - 150 ps - path = -164 ps); at ss
1090 ps and no swallow at all (every divider period 32).

Cause: each stage was slow for its load. The mux was AOI22 then OAI22, so the critical
edge (selected phase falls) went through two series pmos whose data device sat on the
rail side, driven by the quadrature latches' slow, heavily loaded nodes (330 ps 10-90%
rise at tt). The select flops were transmission-gate flops whose slave opened only when
the second clock phase arrived, and the select lines also carried the next-state logic
and their wire loads (about 27 fF).

Fix (cells phase_mux, quad_div2, swallow_ctr):
- phase_mux as tri-state inverter pairs with the data devices next to the output and the
  select devices on the rail side (already on when the data edge comes), nmos lvt;
- quad_div2 phases leave through two inverters, so the mux sees sharp edges and the
  latch nodes stay light;
- the pointer flops are C2MOS: the slave drives the select line itself, one stage after
  the pointer clock buffer; the next-state logic reads the keeper nodes, not the select
  lines; a master buffer keeps the slave's large gates off the held master node;
- wider devices on the path (pointer clock buffer 4/8 um, slave 3/6 um, level-2 mux 3/3.5 um).

Result, same development deck: path 424 ps at tt (margin 259 ps), 542 ps at ss (margin
141 ps), under the architecture's 680 ps budget at ss.

Also met on the way: pfet_01v8_lvt has no model below L = 0.35 um in this kit (ngspice
"could not find a valid modelname"), so every pmos on the path is pfet_01v8 at 0.15 um
and only the nmos are lvt.
