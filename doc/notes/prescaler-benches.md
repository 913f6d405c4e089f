# Benches prescaler, prescaler_top and prescaler_block

The divider is judged by two command benches on the ring's own edges. Bench prescaler
holds the lock run, which the specification also asks for under mismatch, and bench
prescaler_top holds the two runs at the divider's top frequencies, which are taken at
the nominal corners only. Run one of them at one corner with:

    make netlist && signoff sim signoff/falix.toml prescaler --corner tt --samples 0

Without `--samples 0`, `signoff sim` at tt or ss also runs that corner's eight mismatch
samples, and each of them is a whole lock run.

## Bench prescaler

The ring is tuned to 1.2 GHz by osc_tune (the band nearest 1.2 GHz at vpreset, then vint),
and a trim deck of the lock deck's netlist checks the frequency there (note on the lock
frequency under mismatch). One lock deck then starts the ring once and programs the
divider to each swallow value in turn:

| Order | S | P | N | Prescaler cycles judged | Divider periods judged |
|---|---|---|---|---|---|
| 1 | 1 | 7 | 27 | 250 | 35 |
| 2 | 2 | 8 | 30 | 250 | 31 |
| 3 | 3 | 8 | 29 | 250 | 31 |
| 4 | 0 | 7 | 28 | 250 | 35 |

The deck holds bias, vtoi, band_dac, ring and ring_buf as in the oscillator bench, with the
ring's real loads (the divider and outbuf into 200 fF). fb drives 5 fF for the PFD input.
vmon is left out, because it is not on the divider's path. Every node of bias and the vco
starts from the bias point deck's operating point (note on the divider decks' false
operating point).

The first swallow value is programmed from the start and hold is low. The counters have no
reset, so its judged cycles start at the first fb rise after the 24th pout rise from the
ring's start. Each later value is loaded through the divider's hold port, as the
controller loads a new N: hold rises when the value before has had its span, P and S change
8 VCO periods later, and hold falls 8 periods after that, so that both counters are in load
while the program changes. The judged cycles start at the first fb rise after the release,
which ends the first whole divider period. Each value's span holds that first period, the
judged cycles at N/P VCO periods each, S periods and a spare of four cycles. The bench stops
when a span holds fewer ck periods than the judged cycles need at the ring's own
frequency. A divider that fails to swallow therefore runs past its span, and `meas
divider` counts its wrong periods there. S = 0 comes last, so that the quadrature tail
follows it with device bypass off.

Every pout period is checked against the pattern of S periods of 3 and P − S periods of 4,
and every fb period against N. pout is counted against ckb instead of ck when a pout rise
lies within 0.2 T of a ck rise, and fb is placed in the same way by its own rises. The window margin of each swallow is T − 150 ps less the
time from phase k's fall at the mux input to the select change at the mux's last select
nodes (xmux.s1b, xmux.s0b).

| Figure | Meaning |
|---|---|
| miscounts | wrong prescaler and divider periods over the four swallow values (row divider_count) |
| window_margin_ps | smallest window margin over every swallow (row swallow_window) |
| t_path_max_ps | T − 150 ps − window_margin_ps, the longest select path |
| f_lock_mhz, f_lock_max_mhz | lowest and highest ck frequency of the four swallow values over their judged cycles |
| f_tune_mhz | the frequency that osc_tune found |
| fb_period_errors | wrong divider periods alone |
| quad_spacing_err_ps | largest error of the phase spacing against T over 60 VCO periods of the tail after S = 0, run with device bypass off at the same vint (note on the quadrature tail) |
| quad_period_sigma_ps | the VCO period's standard deviation over the same tail, an upper bound of the spacing figure's floor |

A run that miscounts may leave no select change to measure. Its miscounts are printed, and
window_margin_ps and t_path_max_ps are then left out, so that their row fails as not
measured. In a run without a wrong period a failed window measure stops the bench.

A mismatch sample's run (signoff sets SIGNOFF_SEED) serves only the rows
divider_count_mismatch and swallow_window, and its decks hold what those two rows judge.
The lock deck keeps the start, the entry and the 1000 judged cycles of the corner runs,
because the count under mismatch is asked for over the same cycles, but it ends 8 VCO
periods after S = 0's span, without the quadrature tail. quad_spacing_err_ps and
quad_period_sigma_ps are therefore printed at the corners only. The trim decks hold the
ring, its loads and the prescaler without the counters, with the select resting on ph0.
The counters come after the prescaler in the deck, so every device before them draws the
same mismatch as in the lock deck, and with S = 0 the select does not move in the trim
deck either way. The corner runs' decks are unchanged.

## Bench prescaler_top

The search deck runs the same divider at band 7 and vpreset, the band search's highest
probe, with P = 8 and S = 3 for 250 judged prescaler cycles.

The front deck runs the divide-by-2 stages at 1.15 f_ring_max, where f_ring_max is band 7
with vint at vdd − 0.40 V and vprop − vref at +0.25 V. The ring cannot be pushed that far,
so ring_buf's inputs are driven by two trapezoid sources in its place. Each has the swing, duty
and 20-80 % edge times that the ring's last stage (op2 and on2) shows at f_ring_max, and on2
rises the same fraction of a period after op2 as in the ring. ck therefore comes out of
ring_buf's output stage into the loads it has in the lock decks: the prescaler (tspc_div2,
quad_div2 and the mux, pout into 10 fF) and outbuf into 200 fF. ph0 is checked against ck
for 250 cycles at a ratio of 4, from the 33rd rise of ck. The front deck stops the bench
when ck does not run at its drive's frequency, because ring_buf then does not follow its
drive. The two decks run one after the other.

| Figure | Meaning |
|---|---|
| search_miscounts | wrong prescaler and divider periods of the search deck (row divider_search_count) |
| front_lost_edges | lost and extra ph0 edges and wrong ph0 periods (row divider_headroom) |
| search_window_margin_ps | smallest window margin in the search deck, printed when it has no wrong period |
| f_search_mhz, f_ring_max_mhz | the band search's top probe and f_ring_max, from oscillator decks |
| f_front_mhz | ck's frequency at the prescaler's input in the front deck |
| front_ck_rise_ps, front_ck_fall_ps | mean 20-80 % (of vdd) edge times of ck at the prescaler's input in the front deck, left out when ck misses either level |
| ring_ck_rise_ps, ring_ck_fall_ps | the same on the ring's own ck at f_ring_max, for comparison |

`signoff sim signoff/falix.toml prescaler_top --corner CORNER` on eb3a0bd, one run at a
time, gave these figures (edges in ps, frequencies in MHz):

| Corner | f_ring_max | f_front | ck rise, fall at the prescaler | ring's ck rise, fall | front_lost_edges | search_miscounts | search window margin, ps | CPU min |
|---|---|---|---|---|---|---|---|---|
| tt | 1766.0 | 2030.9 | 44.7, 38.1 | 44.4, 37.1 | 0 | 0 | 121.4 | 2.39 |
| ss | 1448.0 | 1665.2 | 55.2, 50.4 | 54.6, 49.3 | 0 | 0 | 135.1 | 2.45 |
| ff | 2216.8 | 2549.3 | 37.3, 30.4 | 37.3, 30.0 | 0 | 0 | 87.8 | 3.05 |
| ss_cold | 1488.9 | 1712.2 | 53.1, 40.6 | 52.7, 39.7 | 0 | 0 | 130.2 | 2.36 |
| ff_hot | 1978.8 | 2275.6 | 42.0, 35.8 | 42.0, 35.3 | 0 | 0 | 102.9 | 2.37 |

ring_buf's ck at 1.15 f_ring_max has the edges of the ring's own ck at f_ring_max within
1.2 ps, and it swings rail to rail, passing either rail by at most 65 mV (above vdd at
ss_cold).

## Bench prescaler_block

Bench prescaler_block, in signoff/prescaler.toml, judges the drawn prescaler alone: the
prescaler subcircuit of tspc_div2, quad_div2 and phase_mux, whose netlists come from the
configuration (the extracted ones once the layout exists). Run it at one corner with:

    make netlist && signoff sim signoff/prescaler.toml prescaler_block --corner tt

The ring, its bias, vmon, ring_buf and outbuf are a fixture from their schematics in
build/netlist. They measure the corner's ring and clock the prescaler as in the front
deck of bench prescaler_top: two trapezoid sources with the ring's own op2 and on2 edges
drive ring_buf, whose ck drives the prescaler and outbuf into 200 fF, and pout drives
10 fF. f_ring_max is measured at band 7 with vint at vdd − 0.40 V and vprop − vref at
+0.25 V. The 1.2 GHz deck takes its edges from the ring at the band and vint that osc_tune
finds within 2 % of 1.2 GHz.

The stepped deck runs at 1.2 GHz. A behavioural swallow pointer steps k to k − 1 on each
fall of pout where its pattern asks for a swallow, and drives sel1 and sel0 in Gray code
from ideal sources. It is built of analog behavioural elements: its state is a voltage on a
master and a slave capacitor, switched by pout's level, and each select bit passes an ideal
line for its delay and a slew-limited follower for its ramps. An XSPICE state machine did
the same, but its bridge on pout held the whole deck's steps near half their limit, and
400 ns of the deck at tt took 23,900 time points against 12,900. The pattern repeats
every 24 output periods, as three frames of eight with one, two and three swallows, so
that every pointer step and runs of up to three swallows occur. The pointer's delay and ramps are those of swallow_ctr at ss_cold, its
slowest corner, at every corner: the select's mid-level about 255 ps after pout's fall
when rising and 190 ps when falling, with 0-100 % ramps of 290 and 160 ps (240 to 267 ps
and 173 to 202 ps in a 400 ns trial of the stepped deck at tt). After 24 entry
periods, 1000 output periods are checked against that pattern, and the deck then runs a
quadrature tail with device bypass off, as bench prescaler does. The top deck runs at
1.15 f_ring_max with the select held on ph0, and checks 250 output periods of four.

| Figure | Meaning |
|---|---|
| miscounts | output periods other than asked, both decks (row prescaler_drawn) |
| stepped_miscounts, top_miscounts | the same for each deck |
| window_margin_ps, select_window_margin_ps | smallest window margin over the stepped deck's select changes, measured as in bench prescaler |
| quad_spacing_ps, phase_spacing_error_ps | largest error of the phase spacing against T over 60 VCO periods of the tail |
| quad_period_sigma_ps | ck's period spread over the same tail, as in bench prescaler; the time step's share of the spacing figure can exceed it (below) |
| f_stepped_mhz, f_top_mhz | ck's frequency at the prescaler in each deck |
| f_ring_tune_mhz, f_ring_max_mhz | the ring points whose edges drive ring_buf |

`signoff sim signoff/prescaler.toml prescaler_block --corner CORNER` on a24d3c5, on the
schematics, up to three runs at a time, gave these figures (margins and spacings in ps,
frequencies in MHz):

| Corner | miscounts | window margin | quad spacing | period sigma | f_ring_tune | f_ring_max | f_top | CPU min |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 205.3 | 7.90 | 1.76 | 1218.5 | 1766.0 | 2030.9 | 2.38 |
| ss | 0 | 128.8 | 12.31 | 1.89 | 1200.6 | 1448.0 | 1665.2 | 2.23 |
| ff | 0 | 262.3 | 9.04 | 1.20 | 1205.5 | 2216.8 | 2549.3 | 3.76 |
| ss_cold | 0 | 125.5 | 18.26 | 1.80 | 1181.7 | 1488.9 | 1712.2 | 2.34 |
| ff_hot | 0 | 252.5 | 7.37 | 1.54 | 1204.4 | 1978.8 | 2275.6 | 2.55 |

Each stepped deck held 249 select changes in its judged span and about 106,000 time points
(116,000 at ff), at the step limit of T/25 for the most part. It is most of the run: 90 to
160 s, against about 20 s for the top deck and about half a minute for the ring's decks. With the
XSPICE stepper (signoff sim on 6bf7b65) the stepped deck held 150,000 to 235,000 time
points and a run took 3.1 to 5.3 CPU minutes. Its spacing figures differed from these by
0.2 to 2.2 ps (8.32, 12.15, 6.89, 19.47 and 8.30 ps at tt, ss, ff, ss_cold and ff_hot).
The two decks differ in their time steps and by a few ps in the select's timing, so up to
about 2 ps of the spacing figure is not the circuit's own, more than the period sigma
suggests.

## Run time

The budget is 5 CPU minutes for a run of bench prescaler and 2 for bench prescaler_top.
Both are missed by far (see the results below). The lock decks are about 210,000 time
points in all, at the step of T/50, and the tune costs under a minute.

Bench prescaler's lock deck now runs at a step of T/25 and holds about 107,000 time
points (3.57 µs at tt), of which the judged cycles are about 96,000. It took 6.9 to 7.8
CPU minutes a run at tt, ss, ss_cold, ff_hot and two tt samples and 12.4 at ff (record
budget.prescaler_cpu-4), against 9.1 to 9.8 and 15.5 with four lock decks. A mismatch
sample's run, with trim decks without the counters and no quadrature tail, took 6.7 to 8.1
CPU minutes at tt and ss, about 8 % less than with the corner runs' decks (record
budget.prescaler_cpu-5). Its lock deck is still about 85 % of the run, because it holds
the same 1000 judged cycles.

The cost of a time point was measured on 50 ns scratch decks at tt (3,600 points at a
13.9 ps step, bypass on, two decks at a time, not benches):

| Deck content | Default solver, s | KLU, s |
|---|---|---|
| bias, vco, outbuf, tspc_div2 as the ring's load | not run | 3.0 |
| the same with the whole prescaler | 5.2 | 4.5 |
| the same with swallow_ctr and program_ctr (the bench's deck) | 18.4 | 13.4 |

The counters (332 devices) are about 70 % of a point's cost. Even a deck without them
would need about 5 CPU minutes for the four lock decks with the default solver, so the
budget cannot be met by smaller counters alone.

KLU is not used. It cut the deck's time by 31 %, but it reaches another operating point:
at tt vref is 0.893 V against 0.905 V and vring 1.52 V against 1.19 V. From there the ring
started 18 ns late at tt and 31 ns late at ss_cold. Its period came within 0.2 % of the
default solver's only after about 90 ns at tt, and at ss_cold it was still 1.3 % short after
150 ns. A lock run with KLU would therefore not be at the tuned frequency for its first
judged cycles.

The search deck is most of bench prescaler_top's time. In the runs above it took 92 to 123
s at the five corners, the front deck 30 to 32 s (52,000 time points at T/50), the
f_ring_max deck 4 to 5 s, and the oscillator decks before them 7 to 18 s.
