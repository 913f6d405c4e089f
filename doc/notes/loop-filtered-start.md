# Bench loop: the transistor run inherited a ring 20 % fast

Seen: bench loop at tt (`signoff sim signoff/falix.toml loop --corner tt` on 618fed3) with
the filtered vtoi and band_dac. The settling run ended with vtoi's filtered pmos gate pbf at
1.078 V and its sink gate nbf at 0.358 V, against 1.022 V and 0.640 V at the search's
operating point. The transistor pre-run, which starts from the settling run's last
voltages, ran the ring at 1.458 GHz, 21.5 % fast, and pulled vint to 0.46 V; the closed run
found no zero crossing of vint's change.

Cause: the settling run starts with `uic`. From zero, the bias cell's start dragged the
gates through the closed bypass, and the 300 ns of `fast` it had could not settle 20 to
30 pF. With the bypass open and `.ic` on the gates alone, pbf still took vdd's first step
through its pmos capacitor (2.77 V at the first point) and nbf 50 mV through the tails, and
the filters hold such a kick for tens of µs (design deck of the settling run's first
2 µs, pbf 1.90 V at its end).

Fix: every node of the cells that the settling run keeps on transistors starts from the
search deck's operating point, vdd has its own `.ic`, and the bypass stays open through
the run (boost low). The first 0.3 µs of the same design deck then kept pbf within 0.9 mV,
nbf within 0.1 mV and band_dac's pbf within 0.1 mV of the operating point.

With the fix, bench loop met every row at tt and ss (ecc4463). Over the 6.5 µs settling
run the filtered gates still drift by 1 to 6 mV (vrf 6 mV low at tt), so the pre-run's
ring ran 5.9 % slow at tt and 6.3 % at ss, and the pre-run moved vint by the fitted K_I
(0.870 to 0.981 V at tt) before the closed run. The transistor run's rest error rose to
19.4 ps at tt and 39.4 ps at ss at that vint.

## The pre-run from a settled filter, and fb's first edge

Seen: the clean-clone CI run of 80e6173 stopped bench loop at ff and ss_cold: the
transistor run slipped (an fb edge more than half a reference period from its reference).
Its pre-runs had run the ring 5.9 % slow at tt, 50.4 % at ff and 25.5 % at ss_cold, and the
correction by the fitted K_I had moved vint by 0.11 to 0.71 V.

Causes and fixes, each found in a `signoff sim` of bench loop on c1732b7 with the fixes
before it:
- The filtered gates kept their start's error. At ff the search's operating point failed
  dynamic gmin stepping, and true gmin stepping returned vtoi's vrf at 0.442 V against
  vref's 0.947 V and pbf 187 mV above its diode; the settling run, bypass open, carried vrf
  only to 0.536 V in 6.5 µs. Fix: the settling run holds the bypass closed throughout (its
  oscillator is behavioural, so none of its figures reads the filters), and each filtered
  gate of the operating point starts at its diode's voltage, which is its DC value. Closing
  the bypass in the operating-point deck instead made the operating point at tt fail the
  same way in the bias cell itself, and was dropped.
- The bypass switches' gate nodes came from the settling run (fast high), so the pre-run's
  inverter flipped at its start, the bypass closed for that edge, and pbf moved by 1.0 mV.
  Fix: those nodes start at the operating point's, fast low.
- One correction by K_I left the transistor run 0.2 to 0.4 % off (ff: 1202.8 MHz at the
  run's start), more than a 2 MHz loop pulls in over 20 cycles. Fix: a second pre-run from
  the first's end at the corrected vint measures the ring again; its ring ran within 53 to
  1157 ppm of N f_ref at the five corners, and vint moved by 0.1 to 2.1 mV more.
- Where fb's next edge came within a ns of the run's start, the bench placed the first
  reference edge one period later and left that fb edge without a reference: at ss_cold fb
  rose at 0.75 ns, dn stayed high to 26 ns, and the pumps' first pulses after the release
  kicked vprop by 78 mV, so fb led by 350 ps and vint's change never crossed zero. Fix: the
  reference follows fb past that edge, as in the pre-runs.

With these fixes bench loop met every row at the five corners (`signoff sim`, five runs
at once beside bench logic, on the commit that brought them): frequency error 0.25 to
2.8 ppm, static phase error 2.3 to 14.7 ps, reference spur −43.6 to −57.9 dBc, model
agreement 4.2 to 6.5 % of the step, no count error and no wrong correction. The first
pre-run ran the ring 0.22 to 1.39 % slow and the second within 53 to 1157 ppm of N f_ref.
Each run took 14.5 to 16.0 CPU minutes.
