# vtoi: a native follower cannot set RI's top over the corners, and the OTA's offset

These were met while sizing a vtoi whose ring current is a signal mirror of I_RI (see the
record of attempt 2 at budget.vco_noise). Both come from design decks with bias, the
ring node held at 1.0 V and a DC sweep of vint, not from a project bench.

## Native flipped follower

Seen: with a native nmos (nfet_03v3_nvt 4/0.5, 20 uA) from vint to s1 and MPI's gate
behind a 0.3 to 0.4 V resistor shift, s1 - vint at tt was +0.12 to +0.15 V at vint 0.3 V and
0.00 to +0.02 V at 1.0 V (shift 0.3 and 0.4 V). At ff_hot s1 stayed at 0.83 V for vint 0.3 V: MPI's gate had reached
vdd less the shift, so MPI could not turn down and the loop lost regulation.

Cause: the native's Vgs at a few tens of uA spans about 0.5 V over the corners and the
body bias of s1, and the resistor shift caps how far MPI's gate can rise.

Fix: an OTA on a native pair compares vint with s1 directly, so s1 = vint within the
OTA's offset and no Vgs enters I_RI.

## OTA offset

Seen: with MA draining to vdd and the cascode's gate diode MVC at 1/2, f sat 0.58 V below
vdd at tt and s1 - vint was -0.01 V. With MVC at 2/1 (f 0.26 V below vdd) it was +0.06 to
+0.08 V, and with MVC at 1/1 and a twin branch (MQ2, MCAS2) on MA's drain (f 0.40 V below
vdd) it was +0.03 to +0.07 V over the five corners.

Cause: not settled. MB's current at balance is MQ - MT, so any shift of MQ or MT against
their diodes (MQ near the edge of saturation, channel-length modulation of MT at g)
moves the balance away from half the tail, and the pair's gm (about 0.1 to 0.15 mS)
turns 1 uA into about 10 mV.

Fix: open. A constant offset only moves the ring's base current, but its spread over the
corners (0.04 V) moves the bands by about 20 uA. Matching MQ - MT to half the tail by
construction (MT as a copy of MQ's branch) is the next step.
