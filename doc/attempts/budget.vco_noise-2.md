# budget.vco_noise, attempt 2: vtoi with an OTA-forced RI and a signal mirror

Not committed: the design below was sized in design decks only and missed the noise goal
there, so no schematic was written and benches `osc` and `loop` were not run on it.

## Design

The ring's integral current is k x I_RI, formed without the difference IC - I0x. A native
OTA forces s1, the top of RI (res_high_po, foot at vss), onto vint through a pmos MPI. The
output mirror MPO shares MPI's gate g, so it is a signal mirror and carries no filter. The
proportional pair, its tails and the vref port are those of 3fee9cb. MPC keeps 9 units,
which cancel the pair's I0p at balance. The common gate, its tail I0x, the native follower,
I0s and the vrf filter are removed.

| Device | Size (W/L in um) | Role |
|---|---|---|
| MA, MB | nfet_03v3_nvt 6/0.8 | OTA pair, MB on vint, MA on s1 |
| MTL | nfet_01v8 8/1, 2 units (20 uA) | tail, on nbf |
| MQ, MQ2 | pfet_01v8_lvt 4/1, 2 units each (20 uA) | sources into MB's drain f and MA's drain f2, on pbf |
| MCAS, MCAS2 | pfet_01v8_lvt 8/0.5 | cascode from f to g, and its twin from f2 to vss |
| MVC, MVS | pfet_01v8_lvt 1/1 diode, nfet_01v8 8/1 (10 uA) | cascode gate vc |
| MT | nfet_01v8 8/1, 1 unit (10 uA) | sink at g |
| MPI | pfet_01v8_lvt 4/1, 24 units | drives s1 |
| MPO | pfet_01v8_lvt 4/1, 72 units | into the ring, k = 3 |
| RI | res_high_po 2/36 | K_I |
| CG | pfet_01v8_lvt 10/4, 4 units | compensation at g |

The OTA folds MB's drain current through MCAS so that f sits near vdd - 0.4 V, which keeps
MB saturated at the top of the window while g swings down to 0.75 V at ss_cold. MA drains
into a matching branch (MQ2, MCAS2) so that both natives see the same drain voltage.

## Rejected first form

A flipped voltage follower (native nmos from vint to s1, with Ib and a 0.3 to 0.4 V
resistor shift before MPI's gate) was tried first. s1 - vint was 0.00 to +0.15 V at tt,
and at ff_hot the loop lost regulation at the window's bottom (s1 0.83 V at vint 0.3 V),
because the native's Vgs spans about 0.5 V over the corners and body bias. An lvt follower
would set s1 about 0.45 V below vint and leave no current at the window's bottom at
ss_cold.

## Runs and figures

Design decks of ngspice with the bench's own corner headers, bias from `bias` and the ring
node held by a source. None of these is a project bench.

DC sweep of vint, ring node at 1.0 V, proportional input at vref, current into the ring in
uA (3fee9cb against this design):

| Corner | vint 0.4 V | 0.9 V | 1.2 V | 1.3 V | s1 - vint at 0.9 V |
|---|---|---|---|---|---|
| tt | 224 / 221 | 473 / 485 | 622 / 658 | 670 / 724 | +0.037 |
| ss | 218 / 181 | 416 / 398 | 533 / 549 | 570 / 631 | +0.041 |
| ss_cold | 225 / 190 | 457 / 433 | 592 / 594 | 635 / 659 | +0.031 |
| ff | 219 / 283 | 530 / 600 | 713 / 806 | 774 / 880 | +0.036 |
| ff_hot | 243 / 286 | 502 / 562 | 661 / 748 | 713 / 830 | +0.068 |

The slope from 0.4 to 1.2 V is 5 to 17 % above that of 3fee9cb at every corner, so K_I/f
at ss would rise. At ss the slope from 1.2 to 1.3 V is 820 uA/V against 503 from 0.9 to
1.2 V, and at 1.4 V the loop has lost regulation (1635 uA): MPI leaves saturation once s1
nears vdd - 0.35 V. The current spreads more over the corners than in 3fee9cb: at vint 0.9 V
this design less 3fee9cb is +12 uA at tt, -18 at ss, -24 at ss_cold, +70 at ff and +60 at
ff_hot, so the bands' placement would move.

Noise of the ring's current, in the deck of bench `osc`'s noise step (band, vint and ring
voltage of the note on the ring current's noise), A/sqrt(Hz):

| Corner | 3fee9cb at 1 MHz | this design at 1 MHz | 3fee9cb at 100 kHz | this design at 100 kHz |
|---|---|---|---|---|
| tt (band 4, vint 0.899 V, 1.012 V) | 4.10e-11 | 4.54e-11 | 2.38e-10 | 9.38e-11 |
| ss (band 7, vint 0.898 V, 1.06 V) | 3.45e-11 | 4.61e-11 | 1.84e-10 | 8.80e-11 |

The deck reproduces the bench's 3fee9cb figures. At tt and 1 MHz the largest contributors
are the OTA's own current sources: MT 3.23e-11 (flicker 2.50e-11), MTL 1.81e-11, MPI
1.34e-11 and MQ 1.09e-11, then MB 8.7e-12, MA 8.0e-12, R_P 6.0e-12 and RI 4.8e-12. The OTA's
devices together give about 4.0e-11, which over the slope of 546 uA/V is about
73 nV/sqrt(Hz) at its input: the OTA, not the mirrors, is the new floor. With the
OTA's currents doubled (tail 40 uA, MQ 40 uA, MT 20 uA) the tt figure was 4.41e-11 at
1 MHz and s1 - vint +0.056 V at 0.9 V, so the sources' flicker noise, not their thermal
noise, sets it.

Supply current of vtoi at the tt point: 1.735 mA for 3fee9cb and 0.976 mA for this design
(697 and 710 uA into the ring), about 1.37 mW less at 1.8 V. osc_power_mw would then be
near 3.05 at tt, an estimate that no bench has made.

Step of vint from 0.90 to 0.95 V in 0.1 ns, ring node at 1.0 V: the current moved by
27.7 uA (tt), 25.7 uA (ss_cold) and 29.5 uA (ff_hot) with no overshoot, and reached 90 %
of the step 14.8, 11.1 and 20.2 ns after it. ss and ff were not run.

A try with MT, MTL and MQ at W/L 0.25 (L = 4 um) on the existing 8/1 and 4/1 diodes
latched g at 0 V: the sources then carry a fraction of their intended currents, so long
sources need long diodes of their own. A second try gave them their own diodes (pmos 1/8
and nmos 2/8 at 10 uA) and latched as well: these W/L are too small for 10 uA (the nmos
diode sat at 1.14 V, and the pmos diode could not carry its current with its gate at
0.05 V), so MQ delivered 9 uA and MT 2 uA. Long sources need W/L near 1 (W = L = 8 um).

## Next

- Give the OTA's sources long devices on long diodes of their own and raise the pair's gm
  (weak inversion), to bring the OTA's input noise towards 25 nV/sqrt(Hz) at 1 MHz.
  2e-11 A/sqrt(Hz) over 546 uA/V leaves about 37 nV/sqrt(Hz) for every source together.
- Keep MPI saturated to s1 = 1.35 V at ss: a wider MPI or a higher k.
- Cancel the OTA's offset (+0.03 to +0.07 V) by matching MQ - MT to half the tail.
- Then draw the schematic and run bench `osc` at the five corners and bench `loop` at tt
  and ss.
