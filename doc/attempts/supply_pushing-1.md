# supply_pushing, attempt 1: cascodes on vtoi's MPC and band_dac's legs

Changed: nothing in the cells. Design decks at ss, with the ring's supply node held at its
running voltage (1.007 V) and the currents into it read against vdd, both by `.op` pairs
and by `.ac` at 10 MHz, where the filtered gates no longer follow. The cells were those of
bf9ccb0 (filtered vtoi and band_dac, vtoi's mirrors at 1 µm). The decks were not
committed.

Where the pushing comes from, at 10 MHz (µA of ring current a volt of vdd; about 1.1 MHz
a µA at 1.2 GHz):

| Case | µA/V |
|---|---|
| everything follows vdd | 261 |
| vref and bias's vtoi and band_dac currents held | 279 |
| of which vtoi's MPC | 146 to 199 |
| of which band_dac's legs | 80 |
| the drains of vtoi's MF and MP1 on vdd | about 57 |

Tries, each with the cascode gate from an ideal source that tracks vdd:

| Try | Figure at ss | Headroom |
|---|---|---|
| MPC cascoded by a pmos lvt 4/0.5 × 40; band_dac's switches pulled to the cascode voltage | 87 MHz/V at DC, 215 MHz/V at 10 MHz | MPC and the cascode never both saturated; their margins add up to about 0.06 V |
| every pmos mirror and switch four times wider, cascode 8/0.5 × 60, MF and MP1 on a separate supply | 100 to 118 MHz/V at 10 MHz | at ss_cold's highest vring (1.208 V, 0.50 V below vdd) MPC keeps 0.076 V at a cascode gate 1.0 V below vdd, about 139 MHz/V |

Result: no size and bias tried meets 60 MHz/V with the headroom at ss_cold. Bench osc
measured 202 MHz/V at tt on the cells with vtoi's mirrors at 2 µm (`signoff sim
signoff/falix.toml osc --corner tt`, cells of c44795e), 304 MHz/V on the 1 µm
mirrors (bf9ccb0). The next attempt is the regulated rail that the plan names where the
cascodes' headroom fails, or the ring at a lower vring with wider mirrors.
