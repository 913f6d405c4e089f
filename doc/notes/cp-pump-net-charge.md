# cp_int: net charge per cycle with coinciding edges (dynamic offset)

The cpfilter bench's `cpi_offset_ps` is the charge cp_int puts into a held vint in one
reference cycle with ref and fb edges coinciding, over its code-4 current. The loop
settles where this is cancelled, so it is a static phase error of the same size.

Seen:

- cpfilter, first full run (switches pfet/nfet_01v8 2/1 um, L 0.15): 56 ps (tt), 76 (ss),
  44 (ff), 86 (ss_cold), 33 (ff_hot). The DC mismatch (under 3 %) explains under 7 ps.
  Cause: the up path delivered about 45 ps less than its pulse and the down path about
  95 ps less (scratch deck: pumps driven by the PFD, one direction at a time, tt).
  While the full-swing gate signals cross, both switches of a pair are off and the
  common node of the sources (ps, ns) must move far; with regular-Vt switches only the
  last part of each edge turns a switch on.
- Scratch deck with vint held at vdd - 0.45 V (tt): the up path delivered 63 of 229 ps.
  Cause: the dummy buffer did not follow vout above about 1.1 V (dum 80 mV low), because
  its regular-Vt mirror loads pinned the input pairs' drains. Fix: lvt mirror loads; dum
  now within 45 mV of vout from 0.3 to 1.4 V at every corner (DC, both currents
  steered into dum).
- Fixes for the edges: lvt steering switches in cp_int (pmos L 0.5 um, nmos L 0.15 um,
  1.5 um wide) and stronger PFD output drivers (see the note on the PFD reset).
  Tried and dropped: half-size charge-compensation devices on vout (no change, so the
  charge is not channel injection); local re-drivers inside the pump (fast edges, but
  the offset then ran from +32 ps at vint 0.45 V to -63 ps at vdd - 0.45 V).
- cpfilter ff_hot after the change to lvt switches with pmos L 0.35 um:
  `cpi_mismatch_pct` 6.1 and the window starting at 0.53 V. Cause: with dn held on for
  the DC sweep, the up current alone flows into dum, which rises to vdd, and the off
  lvt pmos switch leaks from there into vout. Fix: pmos switch L 0.5 um; 2.9 % at ff_hot (cpfilter).

Result (cpfilter bench through `signoff sim`, five corners; vint held at 0.40 V, vdd/2,
vdd - 0.40 V: `cpi_offset_lo_ps`, `cpi_offset_ps`, `cpi_offset_hi_ps`): tt +16 / -8 / +6,
ss +31 / +8 / +18, ff +1 / -17 / -2, ss_cold +33 / +5 / +15, ff_hot -1 / -21 / -4.
Budget (architecture, 'Frequency plan and loop budget'): static phase error 50 ps, of
which (mismatch_int + mismatch_prop) x reset width 30 ps; that product is 9 to 13 ps
here, but this dynamic part comes on top of it and reaches 33 ps (ss_cold, vint 0.40 V).
The offset moves with vint, so the lock run's figure is the one that counts.
