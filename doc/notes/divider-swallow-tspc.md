# Divider: the swallow count as a 2-bit TSPC counter

The swallow count in swallow_ctr is a 2-bit down counter (c1 c0) of two TSPC flops in the
style of tspc_div2, clocked by cc, which rises with pout through its own two inverters. At
the rise that ends the cycle in which load is high it takes S; at every other rise it steps
down until it reaches 0 (c1' = load ? s1 : c1 c0, c0' = load ? s0 : c1 (not c0)). A static
next-state gate in front of each flop gives the complement of the next state, because the
flop's three stages invert. en = c1 + c0 comes from a static NOR and inverter. The Gray
select pointer stays as it was: static C2MOS flops on the fall of pout, because a TSPC
output on a select line would dip inside the window. The schematic draws the count with
wires between the devices; the pointer keeps its labelled layout.

| Signal | Meaning |
|---|---|
| cc | count clock, pout through two inverters |
| c1, c0 | the count, outputs of the two TSPC flops |
| c1_d, c0_d | complement of the next state, the flops' inputs |
| en, enb | c1 + c0 and its complement, to the pointer's next-state gates |

No node of the count needs a keeper. Each is driven or precharged once per pout cycle, and
stage 3 floats only while pout is low, so no level is held dynamically for longer than half
a prescaler cycle, even through the long run of zeros after the swallows.

## The dip of a held 1

Seen: in a development deck (swallow_ctr and program_ctr alone, pout from a 300 MHz PULSE
source through two inverters, P = 7, S = 3, hold released at 10 ns), the first cut of the
flops (stage 2 evaluate pair 0.84 µm, stage 3 pull-up and pull-down 1.26 µm) let an output
that held a 1 across a rise of cc fall to 0.95 V at tt. The count was still right.

Cause: at the rise of cc, stage 3's clocked nmos opens while node b is still precharged
high, so stage 3 pulls the held 1 down until stage 2 has discharged b (85 ps after cc at
tt in that cut).

Fix: stage 2's evaluate pair at 1.68 µm, twice stage 3's pull-down (0.84 µm), its
precharge at 1.26 µm and stage 3's pmos at 1.68 µm, so b falls first. Same deck, lowest
level of a held 1 across a rise of cc, and the latest settling of en after pout's rise:

| Corner | Held 1 (V) | en settled (ps) |
|---|---|---|
| tt | 1.50 | 495 |
| ss | 1.45 | 645 |
| ss_cold | 1.44 | 660 |
| ff | 1.55 | 395 |
| ff_hot | 1.57 | 420 |

The dip reaches only en and the next-state gates, and both settle long before they are
sampled: en by the fall of pout, the next state by the next rise. Between rises a held 1
did not droop (at least 1.675 V at ss and 1.884 V at ff_hot in the same deck).
en settles about 275 ps later than the thermometer count's en did (370 ps at ss in the
same deck), since the NOR and inverter follow the flops; pout stays high for two VCO
periods (1.4 ns at the band search's top probe at tt).

## Results

bench prescaler (`signoff sim signoff/falix.toml prescaler --corner C --samples 0`) and
bench prescaler_top (`signoff sim signoff/falix.toml prescaler_top --corner C`) on commit
15d52c6:

| Corner | miscounts | window_margin_ps | search_miscounts | front_lost_edges | search_window_margin_ps |
|---|---|---|---|---|---|
| tt | 0 | 249.08 | 0 | 0 | 121.17 |
| ss | 0 | 129.33 | 0 | 0 | 135.18 |
| ff | 0 | 346.64 | 0 | 0 | 87.88 |
| ss_cold | 0 | 117.38 | 0 | 0 | 129.46 |
| ff_hot | 0 | 318.79 | 0 | 0 | 102.93 |

The same benches on the thermometer count (commit fcfd5ac) gave a window margin of
249.17 ps at tt and a search window margin of 121.36 ps at tt and 87.79 ps at ff: the
select path is the pointer's, which did not change.

Under mismatch (`signoff sim signoff/falix.toml prescaler --corner tt,ss --samples 2`, the
first two of the fixed-seed samples), no period was wrong, and the window margins lay
within 1.2 ps of the thermometer count's in the same samples:

| Sample | window_margin_ps, 15d52c6 | window_margin_ps, fcfd5ac |
|---|---|---|
| tt 1 | 243.40 | 243.64 |
| tt 2 | 243.44 | 244.60 |
| ss 1 | 125.42 | 126.06 |
| ss 2 | 125.45 | 126.19 |

The other six samples at each corner were not run.

## The planted slip

The planted fault late_swallow swaps the clock pair of the sel0 pointer slave, so that
slave opens with its master while pout is high. bench prescaler_top on a copy of commit
a486066 with the patch applied gave search_miscounts 62 at tt and at ff (31 of 250
prescaler periods and all 31 divider periods wrong), with search window margins of
-1707.7 ps and -1410.7 ps.

Slips that only delay the select did not fail divider_search_count. A pout rise that comes
late is still counted right until it passes a rise of the clock it is counted against, so
the select can end well past the window's 150 ps guard, and even past the window, before
the row fails. Each was run on a copy of commit 15d52c6:

| Slip | Corner | search_window_margin_ps | search_miscounts |
|---|---|---|---|
| pointer clock buffer fed from cc in place of pout | tt | -37.47 | 0 |
| both pointer slaves at minimum width (0.84 and 0.42 µm) | tt | -406.33 | 0 |
| pointer clock buffer's pmos drawn at L = 1.5 µm | tt | -514.60 | 0 |
| pointer clock buffer's pmos drawn at L = 1.5 µm | ss_cold | -714.34 | 0 |

The guarded window itself is judged by swallow_window, on bench prescaler at 1.2 GHz.
