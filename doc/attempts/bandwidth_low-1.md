# bandwidth_low, attempt 1: only I0x's tail on the filtered gate, a wider common gate

The loop's bandwidth at ss fell under 1.3 MHz once bench model took the oscillator's gains
inside one transient: vtoi's tails kicked their filtered gate nbf (note on the held
oscillator gain).

Changed (not committed): in vtoi the small tails MNS, MNP1 and MNP2 moved from nbf to the
diode nb, so the drains that follow vint and vprop (s1, p1, p2) no longer kick a held gate;
the common gate MG went from 80 to 320 µm (lvt, 0.15 µm), so s2 moves about half as far
for a step of vint; CFN from 10 to 40 units, so MNX's own Cgd kicks nbf less; and MNX from
100 to 96 units, which puts band 4 at vpreset back within 2 % of where it lay (s2 sits
higher with the wider MG, so I_RI falls).

Runs: the step deck of bench model (osclib's `osc_gain_steps`) at band 4, vpreset, on the
corner's cells with the change made as netlist edits and an ideal 20 pF in place of the
added CFN units; `signoff sim signoff/falix.toml osc --corner C` on 56a16a4 with the change
in the schematic.

| Corner | held K_I less settled, before / after (%) | held K_P less settled, before / after (%) | supply pushing, before / after (MHz/V) |
|---|---|---|---|
| tt | −5.3 / −1.4 | −10.9 / −2.2 | 204.6 / 231.7 |
| ss | −9.0 / −2.2 | −16.6 / −3.0 | 199.5 / 225.8 |
| ff | −3.5 / −0.9 | −8.8 / −1.7 | 237.2 / 271.6 |
| ss_cold | −11.0 / −2.9 | −21.8 / −3.1 | 251.3 / 294.0 |
| ff_hot | −3.5 / −1.1 | −8.2 / −1.8 | 179.3 / 209.3 |

The pushing before is the clean-clone CI run of 792a43c's, whose oscillator cells are 56a16a4's but for the divider's load, drawn since; osclib's pushing deck at 1.2 GHz on 56a16a4's cells gave 204.7 MHz/V at tt.

Result: the held gains came within 3.1 % of the settled ones at every corner, but the
supply pushing, a listed miss, grew by 13 to 17 %. With the old cells and nbf held by an
ideal 1 µF the pushing at tt is 241.7 MHz/V against 204.7 (osclib's pushing deck at
1.2 GHz): the same kicks that cut the loop's gain had cancelled about 37 MHz/V of the
pushing, and holding nbf still removed both. Left out by the rule on the supply pushing;
attempt 2 adds back a supply coupling into nbf of that size.
