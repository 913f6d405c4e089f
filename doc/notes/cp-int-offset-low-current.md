# cp_int: net charge per cycle grew at the plan's lower current

The pump currents were lowered to the plan's values at N = 30 (code 7, 8 + code =
ceil(N / 2)): cp_int's pmos diode went from 12 to 28 units and cp_prop's from 12 to 20
units of the bias cell's sink, about 9.3 µA at tt. The steering switches, the dummy
buffer and the legs were left as they were at first.

## Seen

Bench cpfilter at tt, with the pumps' ibias from the bias cell and cp_int's diode at 30
units (4.65 µA at code 7): `cpi_offset_lo_ps` 0.0, `cpi_offset_ps` −39.8,
`cpi_offset_hi_ps` −18.1, and at code 2 (3.1 µA) 7.7, −58.8 and −38.6 ps, against 16,
−8 and 6 ps at code 4 and 10 µA before. The net charge itself grew, from about −80 aC to
−185 aC at vdd/2, so the larger figure is not only the smaller current.

## Cause

Design decks (the bench's two-cycle transient deck with vint held at 0.40 V, vdd/2 and
vdd − 0.40 V, tt) split the charge into two parts:

- The dummy node dum sits a few mV off vout: +17 mV at 0.40 V, −7 mV at vdd/2, −21 mV
  at vdd − 0.40 V. Each cycle the switches' common nodes ps and ns move by that much
  when they change from dum to vout and back, which costs about 4.5 ps a mV at 4.65 µA
  (about 21 fF on ps and ns together).
- With dum forced onto vout by an ideal source (diagnosis only), the rest is −80 ps at
  0.40 V, −8 ps at vdd/2 and +69 ps at vdd − 0.40 V. At the window's ends one switch
  pair runs as a source follower (the pmos pair at the bottom, ps 0.79 V over a vout of
  0.40 V; the nmos pair at the top, ns 1.07 V under 1.40 V) while the other is fully
  on. It scales with the width of the fully-on switch (nmos 0.75 µm: −41 ps at the
  bottom) and is not injected into vout: half-size dummy switches on vout changed no
  figure by more than 1.5 ps.

The two parts have opposite slopes over the window and cancelled at 10 µA only in part.

## Tried (design decks, cp_int's diode at 30 units; code 7 at tt and ss, code 2 at tt; 0.40 V / vdd/2 / vdd − 0.40 V, ps)

| Change from the first cut (switches p 1.5/0.5, n 1.5/0.15 µm lvt) | tt | ss | tt, code 2 |
|---|---|---|---|
| none | 0 / −40 / −18 | 16 / −23 / 3 | −8 / −59 / −39 |
| nmos switches 1.0 µm wide | 25 / −21 / −16 | 39 / 2 / 4 | 29 / −34 / −37 |
| both switches 0.75 µm wide | 32 / −15 / 6 | 44 / 8 / 24 | 43 / −25 / −5 |
| buffer tails 3 times wider | 21 / −24 / −5 | 77 / −4 / 15 | 29 / −39 / −26 |
| transmission-gate switches | 77 / −151 / −197 | | |
| half-size dummy switches on vout | 0 / −40 / −19 | | |
| legs and diodes half as wide | −9 / −33 / −13 | | |
| nmos switches 1.5/0.5 µm | −20 / −27 / −9 | | |
| both switches 1.1/0.5 µm (kept) | 8 / −12 / 3 | 14 / 1 / 20 | 3 / −24 / −13 |

## Fix

Matched steering switches, pmos and nmos lvt both 1.1/0.5 µm, in cp_int. The longer
nmos switch also leaks less at 125 °C. The offset still moves with vint and corner,
because both parts above remain; a buffer that holds dum within a mV
of vout and switches that stay on at both ends of the window are the next step.

## Result

Bench cpfilter through `signoff sim` at the five corners, cp_int's diode at 28 units
(`cpi_offset_lo_ps` / `cpi_offset_ps` / `cpi_offset_hi_ps`, then the same at code 2):

| Corner | I at code 7, µA | code 7, ps | code 2, ps | `cpi_mismatch_pct` | `cpi_leak_na` |
|---|---|---|---|---|---|
| tt | 4.98 | 8.4 / −9.3 / 6.6 | 4.1 / −20.2 / −6.9 | 3.0 | 0.002 |
| ss | 4.08 | 15.5 / 3.4 / 24.0 | 15.9 / −4.9 / 11.4 | 2.7 | 0.047 |
| ff | 6.12 | −11.1 / −13.4 / 4.4 | −26.1 / −26.5 / −8.2 | 3.5 | 0.002 |
| ss_cold | 4.11 | 40.0 / −15.7 / 3.6 | 48.2 / −26.8 / −6.1 | 2.3 | 0.002 |
| ff_hot | 5.92 | −9.9 / −10.4 / 6.8 | −21.5 / −22.0 / −9.2 | 3.6 | 0.048 |

The plan's 15 ps is still missed, worst at ss_cold with vint at 0.40 V (attempt record
budget.cp_int_offset-1).
