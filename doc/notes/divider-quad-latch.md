# Divider: quadrature latch choices

Seen (development decks: tspc_div2 -> quad_div2 -> phase_mux on a PULSE clock):

1. Ratioed latches (nmos clock + data stacks overpowering a cross-coupled inverter pair),
   first sizes: the phases rose 200 ps late against their falls (phase high 1466 ps of
   2T = 1667 ps at tt, 1414 ps at ss, 1.2 GHz), since a node rises only through the
   cross-coupled pmos after the other node has fallen. With the mux's own rise/fall
   difference, pout was high only 1.28 to 1.33 ns, which left too little time for the
   swallow counter (see divider-load-setup).

2. C2MOS latches (both nodes driven by clocked inverters, weak cross-coupled keepers):
   both edges come one stage after the clock, but the two nodes of a latch are then
   driven by independent paths, and the twisted ring has a second consistent state with
   I = Ib and Q = Qb. From the operating point at ss the deck started in it and stayed
   ~20 ns (keepers alone pulled it apart); at 2.0 GHz at ss ph0 had no edge at all.

Fix: back to the ratioed latch, which keeps its two nodes complementary by construction,
with a stronger cross-coupled pmos (1.68 um) and weaker cross-coupled nmos (0.42 um), and
phase buffers skewed to rise fast and fall slower. Result (tt, 1.2 GHz): phase high
1622 ps, pout high 1558 ps; ss: 1620 ps and 1532 ps. The slave clock's always-on pass
gate (0.84/1.68 um) puts the four phase spacings within 6 ps of T at tt, 10.4 ps at ss
(1.2 GHz, development deck).

Phase spacing over corners: bench prescaler (signoff sim, dev configuration, no mismatch)
prints quad_spacing_err_ps, the largest |rise of ph(k+1) - rise of ph(k) - T| over 60 VCO
periods at 1.2 GHz with S = 0. With the slave pass gate at 0.84/1.68 um: tt 7.7, ss 12.1,
ss_cold 18.0, ff 5.4, ff_hot 7.2 ps, against the architecture's +-10 ps. The spread comes
from tspc_div2: ck2 (stage 3's output, inverted) rises when stage 3 pulls down, right
after ck rises, but falls when stage 3 pulls up, which waits for stage 2 to discharge
first: one stage more. So ck2's duty, and with it the master-to-slave spacing, moves with
the corner. Cross-coupling the two latch clocks (a development deck)
kept the spread and added a fixed offset; centring the spread with the pass gate did
better: at 0.74/1.48 um the same bench prints tt 6.0, ss 6.5, ss_cold 11.3, ff 6.5,
ff_hot 7.2 ps. Still open: ss_cold, 1.3 ps over. Not a miscount (the window margins
hold), but a 10/20 MHz tone on fb.

Reverted: the 0.74/1.48 um pass gate made the sign-off run's mismatch sample 1 at tt
(`.ci/run` on a clean clone of commit 00c96b4) crawl: its 1.2 GHz lock deck had run 17
CPU minutes, where the same sample with 0.84/1.68 um (clean-clone run of commit
61fce43) and the other samples took 2 to 5; it would have reached the bench's time
limit. quad_div2 is back at 0.84/1.68 um, the version every sign-off figure of the
README comes from, with ss_cold at 18.0 ps (open in the list). Why that sample's
transient crawls (a node near metastability in a latch, or the time step) is not known
yet.
