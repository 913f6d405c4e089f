# Oscillator: the ring follows the supply at 260 to 380 MHz/V

Seen: bench `osc` steps the whole supply by 10 mV at the 1.2 GHz point and reads the
mean frequency over 32 periods before the step and 32 periods from the sixth after it.
On bf9ccb0 (`signoff sim signoff/falix.toml osc --corner C`) the ring moves by

| Corner | Pushing (MHz/V) | Numerical floor (MHz/V) |
|---|---|---|
| tt | 303.9 | 0.67 |
| ss | 286.0 | 0.23 |
| ff | 360.0 | 1.04 |
| ss_cold | 383.5 | 0.32 |
| ff_hot | 261.9 | 2.43 |

against at most 60 MHz/V. The floor is the same deck run without the step.

Cause: the ring's current into a fixed vring was taken against vdd at ss (band 7, vint
0.8837 V, vring held at its running 1.0069 V) from `.op` pairs and from `.ac` at 10 MHz,
where the gate filters of vtoi and band_dac no longer follow. These decks lie outside the
repository.

| Source | At DC (uA/V) | At 10 MHz (uA/V) |
|---|---|---|
| Everything following vdd | +190 | +261 |
| vref held | +458 | +279 |
| vref and bias's vtoi and band_dac currents held | +162 | +279 |
| of which vtoi (MPC alone) | +94 (+99) | +199 (+146) |
| of which band_dac's legs | +68 | +80 |

A change of 1 uA moves the ring by about 1.1 MHz at ss, so 60 MHz/V allows about
55 uA/V. At DC the V/R currents (+296 uA/V) and vref through vtoi's common gate
(-268 uA/V) nearly cancel, so a supply-independent reference must replace both at once.
Above the filters' corners the output conductance of MPC and of band_dac's legs
dominates. The drains of vtoi's follower MF and of the vprop input MP1 sit on vdd and add
about 57 uA/V of their own.

Fix: not made. A cascode on MPC and band_dac's legs, with its gate a fixed voltage
below vdd, finds little room. At ss vdd less vring is 0.70 V and MPC's Vdsat 0.29 V. At
ss_cold at the highest vring (1.208 V, band 7 at the window's top with vprop 0.35 V
above vref) it is 0.50 V. No cascode bias tried kept both devices out of triode at
ss_cold, and no try came under 100 MHz/V at 10 MHz at ss. The ring is to be fed from a
regulated rail, or vring and the mirrors resized, before the row can pass.

## Fix tried

Attempts 2 to 4 (records supply_pushing-2 to -4). A cascode finds no headroom at ss_cold
(attempt 1), and coupling vdd into the tails' filtered gate cancels by a transconductance
that spreads 2.6:1 over corners (attempt 3). A supply canceller in vtoi, a resistor from
vdd into an nmos diode mirrored 1:1 into a sink from the ring's node, with MPC carrying the
sink's current besides, gave -1.9 (tt), +44.9 (ss), -52.0 (ff), +53.8 (ss_cold) and -31.9
MHz/V (ff_hot) against at most 60 in the clean-clone CI run of f046c1f, with 6 to 8 MHz/V
of margin at ss_cold and ff. The same run's bench loop at ff failed (its transistor
pre-run started 2.4 % slow and the run's rest error found no crossing), so the cell was
taken back; the cause at ff is not found.
