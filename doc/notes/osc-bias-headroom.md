# bias: the V/R loop ran out of headroom at ss_cold

Seen: an operating point of bias alone (design deck, 0.6 V across each 40 uA sink) gave
the V/R loop's resistor node fb 1.97 % below vdiv at ss_cold (0.8339 V against 0.8507 V),
0.93 % below at tt, 1.0 % at ss, 0.80 % at ff and 0.15 % at ff_hot. At ss_cold the OTA's
output oa sat at 1.571 V, 0.14 V under vdd, and the follower MR had 0.05 V across it.

Cause: fb + Vgs of the lvt follower MR (about 0.74 V at ss_cold) put oa at the top of the
OTA's range, so the OTA lost its gain. Wider lvt followers (up to 100 um) and wider diodes
MR1/MR2 still left fb 1.3 % low at ss_cold, since the OTA's output then sat far above its
mirror diode and its systematic offset grew.

Fix: MR a native nmos (nfet_03v3_nvt 2/0.5), so oa sits 0.1 to 0.2 V above fb, inside the
OTA's range at every corner. A native follower conducts with its gate at 0 V, so the
disable switch that pulls oa low no longer stops it: with en = 0 it passed 18 uA into
vtoi's diode at ff_hot. RREF's foot now goes to vss through an nfet 10/0.15 (MXRF) that
en turns off. Its drop adds under 0.1 % to the reference. With en = 0 the four outputs
then sink under 0.2 uA at ff_hot.

Result: bench `osc` (`signoff sim signoff/falix.toml osc --corner C`, commit 8b3d2e9) now
prints the loop's error (fb against vdiv) as bias_vr_error_pct, vref's offset from vdiv as
bias_vref_error_pct and the pumps' reference current as bias_iref_cpi_ua:

| Corner | bias_vr_error_pct | bias_vref_error_pct | bias_iref_cpi_ua |
|---|---|---|---|
| tt | +0.58 | +1.04 | 10.09 |
| ss | +0.83 | +2.08 | 8.19 |
| ss_cold | -0.19 | +2.03 | 8.60 |
| ff | +0.52 | +0.74 | 12.51 |
| ff_hot | +1.46 | +1.80 | 11.79 |

The loop's error is now positive at four corners, because the OTA's output sits below its
mirror diode and its systematic offset changes sign; it is largest at ff_hot. vref's own
loop keeps its offset of 0.7 to 2.1 % above vdiv, which this fix does not touch.
