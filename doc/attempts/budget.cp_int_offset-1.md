# cp_int's offset in phase, attempt 1: matched steering switches at the plan's current

Changed: cp_int's current went to the plan's value at N = 30 (4.98 µA at code 7 at tt,
3.32 µA at code 2, from the bias cell's sink), which alone raised the net charge per
cycle (note on cp_int's offset at the lower current). The steering switches became
matched lvt devices, pmos and nmos both 1.1/0.5 µm, chosen from design decks at tt and
ss over nine variants of switch size, buffer tail, transmission gates and dummy
switches, listed in that note.

Runs: `signoff sim signoff/falix.toml cpfilter --corner C` at the five corners on this
commit. `cpi_offset_lo_ps`, `cpi_offset_ps`, `cpi_offset_hi_ps` at code 7 and the same
at code 2 (`cpi_offset_n20_*`), in ps:

| Corner | code 7 | code 2 |
|---|---|---|
| tt | 8.4 / −9.3 / 6.6 | 4.1 / −20.2 / −6.9 |
| ss | 15.5 / 3.4 / 24.0 | 15.9 / −4.9 / 11.4 |
| ff | −11.1 / −13.4 / 4.4 | −26.1 / −26.5 / −8.2 |
| ss_cold | 40.0 / −15.7 / 3.6 | 48.2 / −26.8 / −6.1 |
| ff_hot | −9.9 / −10.4 / 6.8 | −21.5 / −22.0 / −9.2 |

Budget: 15 ps (δ_int × reset). The worst is 48.2 ps, at ss_cold with vint at 0.40 V and
code 2; before this change it was 33 ps at code 4 (ss_cold, 0.40 V).

Analysis: about 4.5 ps a mV of the dummy node's offset from vout comes on top of a
switch term that runs from about −80 ps at the window's bottom to +69 ps at its top at
tt; the two cancel only in part and move with the corner. A dummy buffer that holds dum
within a mV of vout over the window, and steering switches that stay in their linear
region at both ends of it, are what remains to try.
