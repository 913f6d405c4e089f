# Pumps: the sinks took up to 2 µs to turn on after cp_en

Seen: the whole core on transistors at ss, N = 20, released from SEARCH by cp_en as the
controller does, flagged lock 8.10 µs after the reset's release against the 8 µs limit,
where the model flags the same case at 6.92 µs; it slipped two cycles in its first 26.
Bench cpfilter's turn-on deck held up on at code 9, so it read the sources only (287 ns
for cp_prop at tt), and bench loop and make loop tied the pumps' en high from the start.

Each side of each pump at code 15, the bias long on, up or dn held on, from en's rise to
90 % of the settled current (bench pump_on's deck of that tree, which took en on the
pumps; `signoff sim` on a6e612a's cells), in ns:

| Corner | cp_int up | cp_int dn | cp_prop up | cp_prop dn |
|---|---|---|---|---|
| tt | 87.1 | 450.1 | 380.5 | 1679.1 |
| ss | 115.9 | 572.2 | 480.1 | 2066.7 |
| ff | 72.4 | 368.2 | 321.8 | 1376.4 |
| ss_cold | 102.9 | 533.5 | 461.5 | 2028.9 |
| ff_hot | 77.6 | 403.8 | 320.1 | 1475.1 |

The co-simulation (the controller in Verilator, the transistor bias, pfd, pumps, filter,
lockdet and vmon, the behavioural ring of the ss case file) at ss, N = 20 written in BIAS,
kept band 0 with icpi 2 and icpp 5 and flagged lock 7.700 µs after the release, ACQUIRE
taking 3.050 µs (`signoff sim` of bench coldstart at ss on a6e612a's cells).

Cause: en parked every leg's gate at its rail and, when it rose, connected the gates to
the bias lines. The sinks' gates, up to 105 devices of 1 × 4 µm in cp_prop, charged from
nd, whose only supply is MPR, a tenth of ibias; the sources' from ibias through the bias
cell's 9.3 µA sink. For the first microsecond or more of ACQUIRE the proportional path
could push vprop up but hardly down, so the loop started with no damping on one side.

First fix tried, not kept (record pump_on-1): the legs' gates biased by the code alone and
en steering the switches through transmission gates, with the switches' gates parked so
that both currents flow into dum while en is low. Every side turned on within 1.2 ns at
ss, but cp_int's net charge per cycle grew from 5.7 ps to 77.9 ps at vdd/2 and from
21.7 ps to 144.8 ps at vdd − 0.40 V (bench cpfilter at ss): the pass gates slowed the
switches' gate edges and loaded the pfd's outputs, and the pumps' charge per cycle grows
with slow edges at their switch gates.

Fix: the legs follow the code alone, so both pumps' mirrors are biased whenever the bias
cell is (the fixed leg's gate behind an always-on pass gate, as the code legs' are behind
theirs: tied straight to the bias lines it moved bench loop's transistor run, note on the
transistor run's vint that never turned), and the pumps have no enable of their own; cp_en goes to the pfd, whose reset
becomes an and-or-invert that holds both flip-flops in reset while en is low, so no up or
dn pulse reaches a pump before ACQUIRE and both currents stay in their dummy nodes. The
pfd's outputs drive the switches directly, as before. The enable's series pmos (4 µm) sits
over the reset's pmos pair; its nmos on r0 is minimum, since with 2 µm the reset width grew
from 248.2 to 258.0 ps at ss and cp_int's offset at the window's bottom with it. This also
ends the charge that a long pfd pulse in the search put on vprop (note on cp_prop moving
vprop in the search).

After the fix (`signoff sim` on 4f96df6): each side of each pump at code 15 gives 90 % of its
current 0.5, 0.6, 0.4, 0.6 and 0.4 ns after the first pfd edge at tt, ss, ff, ss_cold and
ff_hot (bench pump_on). The co-simulation at N = 20 flags lock at 6.375, 7.150 and 6.800 µs
at tt, ss and ff (bench coldstart; ACQUIRE 1.725, 2.500 and 2.150 µs), and at ss it keeps
band 0 with icpi 2 and icpp 5 as before; bench logic's at N = 30 at tt 5.500 µs (6.30 in
the CI run of 792a43c). The pfd's reset is 215.6 ps at tt and 284.0 ps at ss_cold (213.7
and 282.1 before), and cp_int's net charge per cycle lies within 2.3 ps of before at tt and
ss_cold (bench cpfilter).
