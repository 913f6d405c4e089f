# Oscillator start: the ring that stood still

The oscillator starts when bias_en rises: the bias cell comes up in about 40 ns (tt), its
mirrors feed vtoi and band_dac, vring charges, and the ring runs while cp_int's preset
brings vint to vpreset. Bench startup runs this sequence at every corner on the band
nearest 1.2 GHz at vpreset. Three faults were found on the way. Only the second one is in
the design, and it is fixed in the ring.

## Prescaler decks: a false operating point collapses vring

Seen: the prescaler bench's trim deck at ss (band 7, vint 0.898 V, `.ic` on op0 and on0
as that bench sets it), run outside signoff from the bench's own deck procedure on
commit 3491faa. vring starts at 1.491 V, falls to 22 mV
within 2 ns and stays below 40 mV. ck rises at 0.0 and 1.0 ns and then not until
28.7 ns, a gap of 27.6 ns, after which the ring runs fast while vring settles. The same
deck at tt and ff_hot started cleanly (longest ck gap 0.838 and 0.837 ns).

Cause: the deck's DC operating point. At ss the log reads "Dynamic gmin stepping failed"
and "True gmin stepping completed", and the solution it starts from is not a DC solution
of the circuit. vtoi's mirror gate (node ivtoi) sits at 1.701 V, 9 mV below vdd, so its
109-unit pmos mirror sources nothing, while the gate of its nmos sink (nb) holds 0.790 V
and the sink draws about 1 mA from vring through the vref-gated cascode. band_dac's
select inverters, with their inputs at vdd, have their outputs at 0.75 V. From there
vring discharges its 2 pF within 2 ns. The ideal 31 uA reference then charges the mirror
gate (117 pmos units of 4 x 1 um) at about 30 mV/ns, so the mirror needs some 25 ns to
source again, and vring and the mirror gate settle over about 100 periods, which is the
fast stretch. At tt the operating point converged by dynamic gmin stepping to ivtoi =
1.054 V, and the ring started on its first period. Which solver path a deck takes changes
with small differences between decks, which is why the stall came and went.

Fix (in the prescaler bench, not made here): give the operating point the mirror gates'
voltages. The same ss deck with `.nodeset v(ivtoi)=1.0 v(idac)=1.0` converged without gmin
stepping to ivtoi = 1.047 V, nb = 0.622 V and vring = 1.160 V, and its longest ck gap
over 160 periods was 0.836 ns (one period). The bench's own `bias_point` operating point
already solves bias and oscillator together, and can print v(ivtoi) and v(idac) for the
`.nodeset`. A deck whose log reports failed dynamic gmin stepping should be checked
against that operating point before it is judged. Ramping the ideal reference currents
from zero instead gives a consistent start but a slow one (gap 6.4 ns), since the mirror
gate then charges from vdd.

A vtoi whose output is the difference of a 1.09 mA source and a 1.0 mA sink turns any
start in which the sink leads the source into a collapse of vring. The bias_en start
below never showed it, because the sink's gate is fed from the source's mirror and
follows it. vtoi's redesign forms the ring's current without subtracting two large
currents, which removes the path altogether; vtoi is not changed here.

## Start from bias_en: the ring ran in common mode

Seen: bench startup at tt (commit 13f11db). The oscillator's current came up about
100 ns after bias_en. From 103.5 ns every ring node pair was equal (op0 = on0 to the
millivolt), so the ring oscillated in common mode and ring_buf's ck stood still for
6.58 ns (7.9 periods) until a differential mode grew and took over at 110 ns.

Cause: with bias_en low the ring has no current and its six nodes rest at one level.
Current then arrives on both halves alike, which excites the common mode, whose gain the
weak latches damp but do not remove. The differential mode grows only from the
simulator's rounding. Mismatch gives it a real seed: in a design deck of the same circuit with the kit's
mismatch on (seed 1), the ring at tt left the common mode within about a nanosecond (longest gap
1.28 ns).

Fix: a start-up seed in the ring, a 1 x 1 um MIM capacitor on op0 alone (ring, CS). Tried
first as 2 fF of ideal load in a design deck at tt: the longest gap fell to 1.32 ns, the
ring slowing by 0.38 % (1197.6 to 1193.1 MHz) and the pin's duty moving from 49.0 to
48.6 %. The bench's results with the seed are in the table below.

## Hot corners: a disabled ring crawls on leakage

Seen: bench startup at ss and ff_hot (commits 13f11db and 5207193). With bias_en low,
vtoi's 109-unit lvt mirror leaks enough at 125 C to hold vring near 0.7 V (ss) or 0.82 V
(ff_hot), and the ring toggles ck before the bias cell has started: every 4 to 35 ns at
ss, every 1.5 ns at ff_hot, where the vco cell then draws a fifth of its final current.
When the bias cell starts, vref falls from the 1.3 V it floated to while disabled, the
leakage-fed ring stops for 6.2 ns (ff_hot), and it starts again once the mirrors conduct.
Counted from the first of these edges, the longest gap was 36.9 ns at ss and 6.2 ns at
ff_hot. These edges come before the oscillator is fed and are not a stall, but the
prescaler and the counters see them as a slow, broken clock while the controller is in
BIAS.

The bench therefore judges gaps from the first ck edge after vtoi's reference current
(from the bias cell, through a 0 V source) has reached half its final value, averaged
over 8 periods, and prints the edges before it as `edges_before_on`. A first version
took the vco cell's own supply current instead, which the leakage-fed ring and its
switching spikes made trip early at ff_hot.

## Results

Bench startup, band nearest 1.2 GHz at vpreset, from bias_en (50 % of its edge) to the
end of the run. settle_ns is the time to the end of the last 8-period window more than
0.5 % off the final frequency (mean of the last 100 periods).
`stall_ns` is the longest gap between ck edges that is at least as long as the gap
before it, counted from the first edge after vtoi's reference current is up: the
periods of a ring coming up only shrink, so a growing gap is the ring slowing or
standing still. `gap_max_ns` is the longest gap of all after that edge. Runs of
`signoff sim signoff/falix.toml startup --corner C` on commit ec70bfe:

| Corner | Band | Final (MHz) | settle_ns | stall_ns | Stall (periods) | gap_max_ns | Current up (ns) | Edges before | First edge (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 1188.9 | 328.8 | 1.34 | 1.59 | 1.34 | 88.4 | 0 | 100.5 |
| ss | 7 | 1171.6 | 463.7 | 0.86 | 1.00 | 4.44 | 118.5 | 10 | 124.3 |
| ff | 1 | 1162.5 | 163.7 | 1.03 | 1.20 | 1.03 | 63.6 | 0 | 74.7 |
| ss_cold | 7 | 1142.7 | 276.5 | 1.59 | 1.82 | 1.59 | 138.1 | 0 | 150.9 |
| ff_hot | 2 | 1238.1 | 282.2 | 0.81 | 1.00 | 3.05 | 63.3 | 23 | 64.5 |

The growing gaps at tt and ss_cold (1.6 and 1.8 periods) are the ring's first cycles,
while vring sags as they start to draw current. The longest gaps at ss and ff_hot are
the first cycles after the leakage crawl, which shrink from there. The same measure
read 6.58 ns (7.9 periods) on the tt run of commit 13f11db, before the seed.

Most of settle_ns is vint's way down to vpreset. While bias_en is low, the bias cell's
vpreset floats and the operating point puts it (and vint, through cp_int's preset) at
1.62 V at tt and ss and 1.81 V at ff_hot. The preset then pulls the 4.5 pF of C_I down
with the bias cell's small vpreset current, with a time constant near 100 ns, so the
ring settles to 0.5 % only 160 to 460 ns after bias_en. That start value is set by
leakage and is not defined by the design; the controller's BIAS wait must cover it, or
vpreset needs a defined level while disabled.

## With the filtered vtoi and band_dac

Seen: bench `startup` on the merge of the filtered vtoi and band_dac (73abdd0, `fast`
held high for 0.7 µs after bias_en) gave `stall_periods` 3.06 at tt and 3.99 at ss, over
the project row's 2. At tt the ring's first rising edges come at 95.3, 97.5, 99.5, 102.0,
104.5 and 106.7 ns: periods of 2.20, 1.93, 2.54, 2.48, 2.26 and 2.07 ns while vring
climbs from 0.6 to 1.07 V between 80 and 200 ns, and the 2.54 ns period after the
1.93 ns one is what the measure counts. The ring does not stand still, but it comes up
over about 100 ns as vtoi's filter capacitors charge through the bypass switches, and
its first periods do not shrink steadily.

Cause: the measure takes any gap longer than the one before it as a stall, which a ring
whose current rises over a hundred periods can meet without stopping.

Fix: the measure. A stall is now a gap between ck edges longer than 1.5 times the median
of the periods before it, counted from the first edge after vtoi's reference current is
up. Each of the first three periods is held against the median of those three, because
one stalled period among three cannot set that median, while a longer stretch would hold
the ring's first slow periods against the faster ones that follow. The open gap from the
last edge to the end of the run counts as a gap, and fewer than four edges fail the
measure. Row `osc_start` takes the largest such ratio (`stall_ratio`, at most 1.5).
The known-answer cases keep the false operating point at ss (ck at 0.0 and 1.0 ns and
then 28.7 ns, ratio 27.7) and the common-mode stand-still at tt (6.58 ns among
0.841 ns periods, ratio 7.8) as cases that fail, and the tt start above (ratio 1.15)
as one that passes.

The bench now drives `fast` as the sequencer does, high from bias_en and low
FAST_CYCLES reference cycles later, and judges two more figures. Row `osc_settle` takes
the first count's opening, (BIAS_CYCLES + SETTLE_CYCLES) cycles after bias_en, less the
time to 0.5 % of the run's final frequency. Row `vring_hold` takes vring's lowest value
from the ring's first counted edge, against its final value, at least 50 %. It starts at
the first edge rather than at the reference current's rise, because with the filtered
cells vring can rest at its disabled level (0.57 to 0.63 V) until the first edge, up to
60 ns after that rise.

## The start with the sequencer's release of fast

Runs of `signoff sim signoff/falix.toml startup --corner C` on 7d17baa (FAST_CYCLES 16,
BIAS_CYCLES 20, SETTLE_CYCLES 8: `fast` falls at 400 ns and the first count opens at
700 ns). `release_offset_pct` is the run's final frequency against the band's frequency
from bench osc's decks, whose filtered gates start settled.

| Corner | Band | Final (MHz) | stall_ratio | Longest gap (periods) | settle_ns | settle_margin_ns | vring_low_pct | Step at the release | release_offset_pct | Drift (%/µs) | cpu_min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 1193.5 | 1.155 | 3.03 | 348.0 | 352.0 | 79.6 | +0.20 % | -0.93 | +0.073 | 3.91 |
| ss | 7 | 1152.7 | 1.054 | 3.90 | 432.6 | 267.4 | 73.4 | +0.04 % | -2.98 | +0.143 | 3.29 |
| ff | 1 | 1181.1 | 1.343 | 2.35 | 238.5 | 461.5 | 84.8 | +0.32 % | +0.18 | -0.002 | 4.10 |
| ss_cold | 7 | 1145.1 | 1.065 | 3.01 | 394.3 | 305.7 | 82.6 | +0.32 % | -1.06 | +0.081 | 3.52 |
| ff_hot | 1 | 1160.3 | 1.137 | 4.82 | 302.8 | 397.2 | 69.6 | +0.11 % | -0.39 | +0.047 | 3.89 |

Every row is met. The longest gaps are the ring's first periods, 2 to 5 final periods
long while its current comes up. vring's lowest point is its first cycles' sag.

When `fast` falls, the filtered gates keep what they hold, so the frequency stops where it
was and then moves with the filters' own time constant, some 20 µs. settle_ns therefore
ends near the release or at vint's arrival at vpreset, whichever is later, and it does
not see the part of the start that the filters had not finished. At ss band_dac's diode
node idac was 1.0567 V just before the release and 1.0447 V just after, its settled value,
and the ring ran 3.0 % below the band's settled frequency. Runs at ss with only
FAST_CYCLES changed in the package (same commit):

| FAST_CYCLES | Release (ns) | settle_ns | settle_margin_ns | Step at the release | release_offset_pct | Drift (%/µs) |
|---|---|---|---|---|---|---|
| 8 | 200 | 889.7 | -189.7 | +2.99 % | -4.33 | +1.84 |
| 16 | 400 | 432.6 | 267.4 | +0.04 % | -2.98 | +0.143 |
| 24 | 600 | 522.5 | 177.5 | +0.10 % | -0.88 | -0.035 |
| 28 | 700 | 587.2 | 112.8 | +0.10 % | -0.46 | -0.054 |

With FAST_CYCLES 8 the release comes during the ring's overshoot and the row fails. From
16 on the row is met, and its margin shrinks as the release moves later, while the part
the release leaves falls from 3.0 % to 0.9 % (24) and 0.5 % (28, at the first count's
opening, which the sequencer must not reach). The search therefore counts a ring up to
3 % below the one the loop later holds unless `fast` stays high to about 700 ns, which
needs BIAS_CYCLES of at least 24 for a release before the count. The cells' filters
settle more slowly with the bypass closed than their note expects, band_dac's most.
