# cp_int: preset too slow for the band search

Seen: cpfilter, tt, `cpi_preset_ns` 650 (vint on C_I from 0.40 V or vdd - 0.40 V to
within 10 mV of vpreset at vdd/2). The search allows 0.2 us of settling a step
(architecture, 'Frequency plan and loop budget').
Cause: the preset switch was a regular-Vt pass gate (nmos 1/0.5 um, pmos 2/0.5 um); with
vpreset at mid-rail the pmos half is off and the nmos half has little overdrive.
Fix: two lvt pass gates in series (nmos 4/0.5 um, pmos 8/0.5 um each) with their middle
node held at dum, which follows vout, while preset = 0: the off gate next to vout then
sees a few mV, not up to 0.5 V, so the lvt devices do not leak into vint at 125 C.
A first try at half that width gave 207 ns at ss_cold.
Result (cpfilter, five corners): `cpi_preset_ns` 47 (tt), 73 (ss), 28 (ff), 97 (ss_cold),
35 (ff_hot); `cpi_leak_ps` at most 0.13 (ss, ff_hot), budget 10 ps.
