# vtoi: bias noise reached the ring through unfiltered mirror gates

Seen: a .noise of bias, vtoi and band_dac on the first cells (tt, band 4, vint 0.899 V,
the ring node held at 1.012 V, 685 uA into the ring) gave 2.47e-10 A/sqrt(Hz) at 1 MHz and
5.22e-10 at 100 kHz; at ss (band 7, vint 0.898 V, 1.06 V, 711 uA) 2.59e-10 and 5.04e-10.
These decks are the one that bench `osc` now runs, on the cells of 4bc579f.

Cause: the ring's current is IC - I0x + I_RI, two mirrors of about 1 mA from 40 uA diodes
whose gates carry bias's own noise (vref and the V/R loop) at gains of 27 and 25, and the
common gate's vref reaches s2 unfiltered.

Fix: res_high_po filters (0.35 x 2500 um, about 2.3 MOhm) with lvt MOS capacitors on
vtoi's pbf and nbf and band_dac's pbf, and on vtoi's common-gate gate vrf; the
proportional pair keeps the vref port, so vprop - vref carries no filtered copy. band_dac
steers each weight between iout and a dump at its drain, so its gate charge does not
change with the band. The input fast bypasses every filter resistor (see the note on the
filter bypass).

Result: bench `osc`, `signoff sim signoff/falix.toml osc --corner C`, commit 8b3d2e9, at
the 1.2 GHz point of each corner (current into the ring in A/sqrt(Hz), vprop - vref in
V/sqrt(Hz)):

| Corner | ring_current_ua | ring_inoise_100k | ring_inoise_1m | vprop_vnoise_100k | vprop_vnoise_1m |
|---|---|---|---|---|---|
| tt | 685.7 | 2.38e-10 | 4.11e-11 | 1.58e-08 | 1.61e-08 |
| ss | 719.7 | 1.84e-10 | 3.45e-11 | 1.99e-08 | 2.04e-08 |
| ss_cold | 748.4 | 2.05e-10 | 3.46e-11 | 1.45e-08 | 1.48e-08 |
| ff | 637.3 | 3.01e-10 | 4.96e-11 | 1.27e-08 | 1.29e-08 |
| ff_hot | 648.0 | 2.70e-10 | 4.65e-11 | 1.74e-08 | 1.76e-08 |

vprop - vref carries R_P's own noise only (15 kOhm: 16 nV/sqrt(Hz) at tt). With 1 uF
placed on every filtered node of the same tt deck the current noise fell only to 3.60e-11
at 1 MHz and 7.2e-11 at 100 kHz, so the filters now leave the devices' own noise: the two
1 mA mirrors, the common gate, the follower, RI and the proportional pair.

What remains: the ring's current is still the difference IC - I0x, and the step to the
plan's 4 ps needs about 2e-11 A/sqrt(Hz) at 1 MHz. Three topologies that drop the
difference were worked through by hand and none was simulated:

- A pmos diode at the native follower's drain, mirrored into the ring: the drain would sit
  at vdd - Vsg, about 1.05 V at ss, while s1 reaches 1.25 V at the window's top.
- s2 held by a flipped voltage follower (common gate on vrf, shunt nmos sinking I_RI) and
  the shunt's current mirrored twice into the ring: the loop needs Vgs of both nmos above
  vrf + Vdsat, about 1.05 V at ff_hot, where about 0.65 V is available.
- An OTA forcing vint onto RI's top through a pmos whose gate also drives the ring's
  mirror: needs a native-input OTA over 0.4 V to vdd - 0.4 V and its compensation against
  the mirror's gate capacitance.

Cost: band_dac's dump draws the unused weights (180 uA at band 4), and the nmos diode of
vtoi's tails went from 40 to 80 uA. osc_power_mw at tt (ring, vtoi, band_dac and ring_buf)
is 4.42 against 4.00 before.
