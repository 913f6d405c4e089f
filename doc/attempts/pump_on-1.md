# The pumps' turn-on, attempt 1: en steering the switches through transmission gates

Changed (not committed): in cp_int and cp_prop the legs' gates followed the code alone, so
the mirrors stayed biased, and en passed up, upb, dn and dnb to the steering switches
through transmission gates (nmos 1.5 µm, pmos 3.0 µm, 0.15 µm long), with small devices
parking the switches' gates while en was low so that both currents flowed into dum.

Runs: `signoff sim signoff/falix.toml pump_on --corner ss` and
`signoff sim signoff/falix.toml cpfilter --corner ss` on a6e612a with the change, beside
the same benches on a6e612a as it stands.

| Figure at ss | a6e612a | with the change |
|---|---|---|
| pump_on_ns (code 15, worst side) | 2066.7 | 1.2 |
| cpi_offset_lo_ps / cpi_offset_ps / cpi_offset_hi_ps (code 9) | 31.58 / 5.69 / 21.67 | −52.53 / 77.89 / 144.79 |
| the same at code 4 | 41.22 / −1.95 / 6.27 | −72.06 / 75.51 / 136.85 |
| the same at code 0 | 65.44 / −17.29 / −30.78 | −101.74 / 68.25 / 116.06 |
| cpp_offset_ps | 32.99 | 99.48 |
| pfd_reset_ps | 248.2 | 239.7 |

The turn-on was met, but cp_int's net charge per cycle, a listed miss
(`budget.cp_int_offset`), grew about sevenfold at the window's top: the pass gates slowed
the switches' gate edges and changed the pfd's load. Design decks at ss (the offset decks
of bench cpfilter with one cell swapped) showed cp_int's offset back at 32.1 / 21.4 ps
(window's bottom / top) with the code-only legs and the switches driven directly, so the
pass gates were the cause. Left out; the fix kept holds the pfd in reset while cp_en is
low instead (note on the pumps' turn-on).
