# budget.vco_noise, attempt 1: filtered bias gates in vtoi and band_dac

Changed: res_high_po filters (0.35 x 2500 um, about 2.3 MOhm) with lvt MOS capacitors on
vtoi's mirror gates pbf and nbf, on band_dac's pbf and on the gate vrf of vtoi's common
gate. The input fast bypasses each filter resistor while the bias starts. band_dac steers
each weight between the ring and a dump, so its gate charge does not change with the band.

Why: the current into the ring is IC - I0x + I_RI, two mirrors of about 1 mA from 40 uA
diodes whose gates carried bias's own noise. The plan's 4 ps at ss from vtoi, band_dac and
bias needs about 2e-11 A/sqrt(Hz) at 1 MHz.

Run: bench `osc`, `signoff sim signoff/falix.toml osc --corner C`, at the 1.2 GHz point of
each corner. The figures are those of the note on the ring current's noise.

| Corner | ring_inoise_1m before (A/sqrt(Hz)) | ring_inoise_1m after | ring_inoise_100k after |
|---|---|---|---|
| tt | 2.47e-10 | 4.11e-11 | 2.38e-10 |
| ss | 2.59e-10 | 3.45e-11 | 1.84e-10 |
| ss_cold | | 3.46e-11 | 2.05e-10 |
| ff | | 4.96e-11 | 3.01e-10 |
| ff_hot | | 4.65e-11 | 2.70e-10 |

The "before" figures come from a .noise deck on the earlier cells, at tt and ss only. With
1 uF on every filtered node of the tt deck the noise fell only to 3.60e-11 at 1 MHz, so the
floor is the devices' own noise, mostly the two 1 mA mirrors.

What it costs: osc_power_mw at tt went from 4.00 to 4.42 (band_dac's dump draws the unused
weights, 180 uA at band 4, and vtoi's nmos diode went from 40 to 80 uA). The same bench at
tt on this design (commit 3fee9cb) gave ring_inoise_1m 4.1077e-11 and osc_power_mw 4.4184.
