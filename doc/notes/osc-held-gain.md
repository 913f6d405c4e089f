# Oscillator: the loop saw 8 to 22 % less gain than the settled points gave

Seen: the loop's bandwidth at ss came out at 1.24 MHz against the 1.3 MHz limit once bench
model took K_I and K_P as steps inside one transient, where the settled points had given
1.42 MHz (bench model at ss on 56a16a4 with the step deck, `signoff sim`: bw_min 1.238 MHz at
N = 21, count 40, band 1, vint at the window's top). Inside one transient, over 16 periods
from 2 ns after a 0.1 V step, band 4 at vpreset moved by this much less than between two
settled points (osclib's step deck on 56a16a4's cells):

| Corner | K_I held / settled (MHz/V) | K_P held / settled (MHz/V) |
|---|---|---|
| tt | 594.5 / 627.6 (−5.3 %) | 415.5 / 466.5 (−10.9 %) |
| ss | 445.4 / 489.7 (−9.0 %) | 282.3 / 338.5 (−16.6 %) |
| ff | 774.2 / 802.4 (−3.5 %) | 552.7 / 605.7 (−8.8 %) |
| ss_cold | 527.3 / 592.7 (−11.0 %) | 353.3 / 451.8 (−21.8 %) |
| ff_hot | 598.8 / 620.3 (−3.5 %) | 376.0 / 409.7 (−8.2 %) |

The model's pump-code rule had been fitted to the settled gains, and benches osc and model
measured only those.

Cause: vtoi's tails share one filtered gate, nbf, behind 2.3 MΩ. Their drains move with
the inputs: s1 with vint (70 mV for 0.1 V at ss), p1 and p2 with vprop (64 and 28 mV),
and s2, I0x's drain, by 6 mV with vint, as the common gate MG carries I0x − I_RI. Through
the tails' Cgd each step charges nbf (0.37 mV for the vint step, 0.43 mV for the vprop
step at ss), which the filter holds for tens of µs; the raised nbf raises I0x, which the
ring loses. With nbf held by an ideal 1 µF the held gains came within 0.5 % of the settled
ones; holding pbf, vrf or band_dac's gate changed nothing. At ss, holding MNX's gate alone
brought K_I back and left K_P 4 % low; holding the small tails' gate alone left K_P 1.2 %
and K_I 9 % low (design decks at band 4, vint 0.906 V). A cascode under the tails has no
room: s2, p1 and p2 sit at 0.14 to 0.16 V at ss_cold.

Fix: only I0x's tail (MNX) stays on nbf; MNS, MNP1 and MNP2 take the diode nb, where a
kick dies in nanoseconds. MG goes from 80 to 320 µm, so s2 moves about half as far, and
CFN from 10 to 40 units, so MNX's own Cgd moves nbf less. MNX drops from 100 to 96 units,
since the wider MG holds s2 higher and I_RI lower, which puts band 4 at vpreset back
within 2 % of where it lay. The kicks had also cancelled part of the supply pushing in
the same way (with nbf held ideally the pushing at tt rose from 204.7 to 241.7 MHz/V), so
that fix alone raised the pushing by 13 to 17 % (record bandwidth_low-1); a 72 fF MIM
capacitor from vdd to nbf (CVN) adds back a coupling of about that size, one that follows
the supply and not the loop's inputs.

After the fix, in the clean-clone CI run of 882d670 (bench model's held gains less the
settled ones over the bands the sweep takes, at both window edges and vpreset, 12 periods a
span; bench osc's pushing, with the clean-clone CI run of 792a43c's before the fix):

| Corner | held K_I (%) | held K_P (%) | bandwidth (MHz) | margin (deg) | supply pushing (MHz/V), after / before |
|---|---|---|---|---|---|
| tt | −2.5 to −1.3 | −2.5 to −1.8 | 1.61 to 2.51 | 62.98 | 197.4 / 204.6 |
| ss | −3.7 to −1.2 | −3.5 to −2.6 | 1.44 to 2.16 | 61.57 | 200.5 / 199.5 |
| ff | −4.7 to −1.4 | −1.9 to −1.5 | 1.86 to 2.62 | 60.81 | 226.3 / 237.2 |
| ss_cold | −5.5 to −3.2 | −3.2 to −2.5 | 1.75 to 2.56 | 63.65 | 258.3 / 251.3 |
| ff_hot | −1.7 to +0.8 | −2.4 to −1.5 | 1.48 to 2.26 | 57.92 | 179.9 / 179.3 |

About 1.5 % of the held K_P's shortfall is nb's own settling in the first nanoseconds after
the step, which the small tails now see (design decks at ss with the small tails on nb and
MG as before: −1.3 % with nb held by an ideal 1 µF against −2.8 %). The model's cold start still takes the settled gains. In the same run every other
row held: bench startup's settle margin 152 to 215 ns and vring's lowest 69 to 90 %, bench
loop's rows at the five corners, and the jitter 7.87 ps at ss (vtoi 5.81 ps of it). Bench
model took 11.0 to 14.1 CPU minutes a run, and the planted fault short_rp's five runs of it
did not all finish inside the CI's time, so the steps' spans were then cut from 12 to 8
periods: at ss, ss_cold and ff_hot (`signoff sim`, three runs at once) the lowest bandwidth
moved under 0.3 % (1.436, 1.744 and 1.474 MHz), the held gains under 0.6 points (K_I −4.1,
−5.4 and −1.9 % at worst), the floor stayed under 1 MHz/V, and the runs took 10.8, 12.3 and
9.8 CPU minutes.

Two failures of the step deck itself. At ff_hot one transient of bench model's step deck
stopped on "timestep too small" at the corner of the vprop step (band 1, vint at the window's
top; the ring ran normally up to it), and the bench failed on the missing spans (`signoff
sim` on 8aacc87's tree): a point whose spans are not all counted now runs again alone, its
steps a third of a period later and its time step 0.7 times as long, and fails if that
counts none either. And in the clean-clone CI run of 882d670 the planted fault short_rp's
five bench model runs, each about 3.4 minutes longer with the steps, did not finish inside
the signoff step's 5700 s on this machine (every bench there ran 1.4 to 1.6 times as long
as in e8ac26f's run); the spans went from 12 to 8 periods, as above, and a faults-only run
on a clean clone of 01e5fea caught all three faults in 43 minutes.
