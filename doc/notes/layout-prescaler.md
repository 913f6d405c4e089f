# Layout: the drawn prescaler's wiring

`layout/prescaler.tcl` draws tspc_div2, quad_div2 and phase_mux in Magic, each a row of slots
(a pmos over an nmos, one finger each) over a channel of metal-1 tracks, one track a net. The
drawn cells lost their schematics' wire-load capacitors; the benches now simulate the netlists
that signoff extracts from the layout (capacitance only). Two failures were met on the way.

## One transistor a slot: long tracks

Seen: the first draw gave every transistor a slot of its own, pmos and nmos never in the same
column, so no two terminals in a column could cross. The cells came out 1830 µm² (quad_div2
56.3 × 16.1 µm) with 20.3, 108.0 and 92.7 fF of wiring in tspc_div2, quad_div2 and phase_mux.
In bench prescaler_top at tt (`signoff sim`, working tree, not committed) the search deck's
window margin fell from 121.2 ps on the schematic (clean-clone CI run of eac4d94) to 90.0 ps.

Cause: every net's track ran from its first slot to its last across twice as many slots as
the circuit needs; the mux's select nets and quad_div2's latch nodes carried most of it.

Fix: a slot holds a pmos and an nmos, as a CMOS pair stands in the schematic. Their three
terminal columns are shared: on one net they meet at its track, on two nets the nmos's track
lies below the pmos's, and the script refuses a slot that would cross. Inverters pair as they
are; the mux's stacks pair so that their inner nodes (b0n under b0p and so on) keep that
order. The cells came to 1037 µm² with 13.5, 83.3 and 62.7 fF, and the search deck's margin at
tt to 110.5 ps (`signoff sim` of prescaler_top, working tree).

## quad_div2: the phases 28 ps off T

Seen: bench prescaler at ss_cold on that draw (`signoff sim`, working tree) put the largest
error of the four phase spacings at 31.6 ps, against 14.4 ps on the schematic (clean-clone CI
run of eac4d94) and the plan's 10 ps. A deck of the three extracted cells alone, ck from a
pulse through 300 Ω at 1.2 GHz, read the phases' rises at −28.4, −12.8 and −27.2 ps from their
ideal places at ss_cold: the slave's phases (ph1, ph3) early, and ph2 early of ph0.

Cause: two. The tracks of li and lib, and of lq and lqb, lay side by side along the cell:
4.7 and 4.6 fF between nodes that switch the other way at the same edge, which loads each
latch node with about twice that, unequally as their other neighbours differed. And the
drawn ck2 came out nearer 50 % duty (847.7 ps high against 863.9 on the schematic's wire
estimates), which had hidden that the slave's clock (pass gate, then an inverter: 141 ps from
ck2's fall) runs 36 ps ahead of the master's (two inverters: 177 ps from ck2's rise).

Fix: the latch nodes' tracks in the order li, lq, lib, lqb, so that no node runs beside its
complement; and the master's first clock inverter from 1.28/0.64 to 1.6/0.8 µm, in the
schematic and the layout, which brings the master's clock level with the slave's. In the
same deck the largest spacing error came to 9.5, 4.5 and 2.5 ps at ss_cold, tt and ff
(1.72/0.86 gave 4.8, 8.0 and 4.8). Bench prescaler's figures on the final draw are in the
README, each naming its run.

What is left: bench prescaler at ss_cold on this draw (`signoff sim` on 10b96ab) still put the
largest spacing error at 25.5 ps, one spacing (ph2 to ph3) 25 ps short. The same deck of the
three cells reads 11.8 ps with the select on ph0 and 20.0 ps with it on ph2, as in that
bench's tail: a branch of the mux whose stack conducts loads its phase input more than one
whose stack is open, so the spacing follows the select. It is listed against the plan's 10 ps.

## The search deck's margin at the crossing ss_passives_low

Seen: on the drawn prescaler, bench prescaler_top at the crossing ss_passives_low
(`signoff sim` of signoff/crossings.toml on 10b96ab) put the select change 11.6 ps after the
window at the search's top probe (1414.6 MHz), with no wrong period counted; on the schematic
it was 8.1 ps inside (record crossings-passives). At the CI corners the drawn wiring costs the
search deck 5 to 11 ps (110.5 ps at tt, 82.6 at ff).

Cause: the select path (pointer flop, the mux's select inverters and first level) carries the
drawn wiring, and at that crossing the top probe is fast (ss devices with low resistors at
125 °C run the ring's bias high) while the ss devices are slow.

Not fixed: listed (crossings.search_margin). A faster select path or a lower top probe are the
candidates; the corner is outside CI and no row judges it.
