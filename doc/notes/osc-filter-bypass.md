# vtoi and band_dac: the filter bypass did not close at ss_cold, and its release left a step

The mirror gates of vtoi (pbf, nbf) and band_dac (pbf) and vtoi's common gate (vrf) sit
behind res_high_po / MOS capacitor filters. The input `fast` closes a switch across each
filter resistor while the bias starts, so the gates follow their diodes.

Seen (design decks, not project benches: bias, vtoi and band_dac started from en = 0 with
`uic`, the ring node held at 1.05 V by a source, band 4, vint 0.88 V, fast high for 1.5 us,
then low):

- With regular-Vt bypass switches (pfet 4/0.15 across the pmos filter, nfet 4/0.15 across
  the nmos and vref filters) the ring's current at ss_cold was 219 uA at 1.49 us and still
  rising at 4 us, against 614 uA settled. pbf stayed 0.14 V above the diode's gate with
  fast high.
- With lvt transmission gates, 4 um wide, and 10 pF filter capacitors, the gates slewed at
  the diodes' currents: at tt the ring's current overshot to 1.1 mA at 0.3 us and was
  699 uA at 0.5 us against 672 uA settled, because nbf (CFN and the tails' own 6 pF of
  gate) charged from one 40 uA diode after pbf had settled.
- With 4 um switches the step left when fast fell was +0.67 % of the ring's current at tt
  and +0.83 % at ss_cold; with 1 um switches +0.12 % and +0.16 %, but the current was
  still 2.2 % low at 0.5 us at tt.

Cause: pbf (0.8 to 1.2 V) and vrf (0.85 to 0.95 V) lie mid-rail, where body effect turns a
regular-Vt pmos off at ss_cold and leaves the nmos weak. The filter capacitors and the
mirrors' gates can only charge at the diodes' currents, whatever the switch. The switches'
channel charge lands on the filter nodes when fast falls, and a mirror in weak inversion
turns 1 mV into about 2 % of its current.

Fix: lvt transmission gates, 2 um wide (nfet 2/0.15, pfet 2/0.35), across each filter
resistor; MPN and MNB 8 units (80 uA into nbf); CFP 12 and CFN 10 units of 10/8 beside the
mirrors' own gate capacitance; the resistors 2500 um long (about 2.3 MOhm), so the corners
stay below 20 kHz.

Result (same decks, cells of 8b3d2e9; current into the ring relative to its value just
before fast falls):

| Corner | at 0.5 us | at 0.7 us | step when fast falls |
|---|---|---|---|
| tt | -0.70 % | -0.09 % | +0.27 % |
| ss | -1.56 % | -0.43 % | +0.18 % |
| ss_cold | -0.69 % | -0.07 % | +0.35 % |
| ff_hot | -0.58 % | -0.09 % | +0.18 % |
| ff | -0.14 % | -0.01 % | +0.34 % |

The bias wait must therefore be about 0.7 us rather than 0.5 us. The ring's frequency
moves by about two thirds of these fractions. The start-up bench from bias_en to the ring's
frequency is not built yet; these figures come from the decks above only.
