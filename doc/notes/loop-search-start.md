# Bench loop: starting the settling run where the search ends

The settling run of bench `loop` starts where the controller releases the loop. The bench
finds the band on which the search ends, the band whose frequency at vpreset (both pumps
off, vprop at vref) lies nearest N f_ref, from osclib's decks at vpreset. The behavioural
oscillator's fit covers vint from 0.1 V below the lower of vpreset and the lock point to
0.1 V above the higher, with points at most 0.1 V apart. Until 0.6 µs the run is in the
search state: preset on, cp_en low, vint on vpreset, and the oscillator, fb and the
reference running from 0.4 µs. At 0.6 µs preset falls and cp_en rises, with fb about
4 ns behind the reference, and at 4.0 µs the reference steps 1 ns later. The run lasts
6.5 µs. Three problems were met on the way, all in the bench.

## The settling run had not settled when the reference stepped

Seen: bench `loop` at ss (`signoff sim` of working versions between 69ea10b and
1e9a681), with the release at 0.6 µs and the step at 3.0 µs. The search
ends on band 7 at 1182.1 MHz at vpreset (−1.40 %). After the release the phase error
slipped cycles until about 1.5 µs, then swung to +2.8 ns and returned slowly: still
−135 ps at 2.98 µs, so the settle measure (fb within 100 ps of the reference) failed.

Cause: acquiring a frequency error takes the loop's slow tail, set by the integral path,
not the 1 ns phase step that the run was first made for.

Fix: the step at 4.0 µs and the end at 6.5 µs. The bench prints `settle_time_us`, the
time from the release to the first fb edge from which fb stays within 100 ps of the
reference up to the step; the run fails where it never does. Bench `loop` at 9cc206a
gave 1.78 µs at tt and 2.28 µs at ss, with no cycle slip in the acquisition (largest
|fb − ref| 7.7 ns at tt and 6.0 ns at ss) and none after the step.

## vint had not reached vpreset at the release

Seen: a later run of the same kind at ss, with the step at 4.6 µs, released vint at
0.8225 V, 33 mV below vpreset (0.8554 V). vint rose from 0 V through cp_int's preset
switch at about 2 V/µs at first and more slowly near the end (0.667 V at 0.4 µs,
0.803 V at 0.55 µs). fb ran 4.99 % slow before the
release, where the osclib decks at vpreset give 1.40 %.

Cause: the run starts from power-up, and the preset switch charges C_I from 0 V while
the bias starts. The controller's search holds preset for about 3 µs, so vint sits on
vpreset when it releases the loop.

Fix: a bench pull of vint to vpreset until 0.3 µs stands in for the search's time; from
then on the preset switch alone holds vint. At 9cc206a the run at ss released vint at
0.8553 V, and fb ran 1.43 % slow before the release (1.40 % from the osclib decks).

## The search deck's operating point

Seen: the search deck (`falix_core` with cp_en low and preset high, 80 ns) did not reach
an operating point at tt. Dynamic and true gmin stepping and source stepping failed, and
ngspice's transient operating point then ran for minutes without ending. Giving the
bias, pump, vtoi and band_dac nets as `.ic` or as `.nodeset` from an operating point of
those cells did not help, nor did solving it with the pumps on and preset off.

Cause: not found in full. With device bypass off the operating point failed, and with
bypass on it converged through true gmin stepping, both with the pumps on and preset
off at the operating point and the nets given as `.nodeset`, vint included. The same
held for the transistor run's deck with bypass off and `uic`: it stopped at 0.16 ps on
a pfet's internal body node in cp_prop.

Fix: the search deck keeps bypass on, solves its operating point with the pumps on,
preset off and the reference following fb, and switches cp_en and preset in its first
0.2 ns. vint and vprop are pulled for the first ns, vprop 40 mV above vref.

## fb's edge in the settling run

The behavioural fb edge is set from the search deck's measured 10 to 90 % times. At
the settling run's 100 ps maximum step the edge is resolved by a few time points only,
so the run's own fb measures slower than its target: 160 ps against 134 ps at tt and
173 ps against 158 ps at ss (bench `loop` at 9cc206a). The bench prints both
(`fb_rise_ps`, `settle_fb_rise_ps`). With the edge matched this closely, the transistor
run's own rest error at ss lies 11 ps from the settling run's static error (−35.3 and
−23.9 ps), where the 42 ps edge left about 42 ps between them.
