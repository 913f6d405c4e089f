# Divider: the hold port

The controller changes P and S only while it holds both counters in load, so that no
partial load can make a long divider period. program_ctr and divider carry the port for it:

| Cell | Ports |
|---|---|
| program_ctr | pout p3 p2 p1 p0 hold load fb vdd vss |
| divider | ck p3 p2 p1 p0 s1 s0 hold fb vdd vss |

hold is a level input, asserted high. It enters the load flop's next-state gate, so that
load' = hold or ((v = 2) and not load) in the first cut, and load' = hold or (cov and not load) in the ripple counter that replaced it. While hold is high, load stays high, both counters
reload on every pout rise and fb stays high. With S > 0 the pointer then steps on every
cycle, so pout runs at f/3. After hold falls, the counters start a whole period of N at the
next pout rise, and the next fb rise ends it. The benches tie hold low.

The gate costs two transistors: a pmos (1.68 um) in series with the NAND3 pull-up and a
minimum nmos from the gate's output to vss.

## Check

Development deck: divider on a 1.2 GHz pulse clock at tt, P = 8, S = 3, hold high from 0 to
40 ns and from 120 to 150 ns (`/tmp` scratch deck, not a bench). Results:

| Interval | fb periods (VCO periods) | pout periods |
|---|---|---|
| hold high from power-up | no fb rise | 3 on every cycle |
| after the first release | 29, 29 | 3, 3, 3, 4, 4, 4, 4, 4 |
| hold raised mid-period | one period of 13, then fb high through the hold | 3 |
| after the second release | 62 (the hold and one whole period), then 29, 29 | as above |

The short period when hold is raised is expected: the controller raises it at SEARCH entry,
outside any count window, and counts only after the release.
