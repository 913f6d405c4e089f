# Bench loop: starting the transistor run in lock

The transistor run of bench `loop` must start in lock: vint, vprop and the bias at the
settling run's final values, the ring running, the divider counting, and the reference
placed 150 ps ahead of fb. The run is therefore made of two decks of the whole core. The
pre-run (100 ns) starts from the settling run's bias, pump, vtoi and band_dac node
voltages, with vint and vprop held by 1 S pulls, and measures the ring's frequency and
fb's last edge. The closed run continues from the pre-run's final node voltages, with vint
moved by the measured frequency error over the fitted K_I, and places the reference from
fb's next edge. Three problems were met on the way, all in the bench.

## Partial initial conditions with `uic`

Seen: the first pre-run (`uic`, `.ic` on the bias and pump nets only) stopped at 0.16 ps
with "Timestep too small" on the body node of a pfet in cp_int.

Cause: with `uic` every node without an `.ic`, the devices' internal body nodes included,
starts at 0 V, so junctions next to nodes set to vdd start forward biased.

Fix: no `uic` in either deck. The operating point is solved with the `.ic` nodes held,
which sets the internal nodes consistently. At tt it needs true gmin stepping once.

## No reference during the pre-run

Seen: with the reference absent during the pre-run, dn stayed high from fb's first edge
on. In the closed run the first cycle after the release raised vint by 3.7 mV and vprop
by 0.12 V although fb lagged by only 126 ps, and the phase error then swung to −814 ps.
The twenty judged cycles showed this start, not the 150 ps steps.

Cause: the pumps left a long dn-only state and their first pulses after it carried far
more charge than a locked cycle.

Fix: during the pre-run the reference input follows fb (a B-source on the reference's
500 Ω source resistor), so the PFD gives both pulses at the reset width every cycle as
in lock. The closed run has the clean PWL reference from its start. After the fix the
first judged cycle had fb 151 ps late and the error decayed to within 45 ps in four cycles.

## The ring's start disturbs the bias

Seen: in a 300 ns pre-run at tt the ring ran at 1.1951 GHz over 33 to 66 ns, 1.1966 GHz
over 100 to 133 ns and 1.1977 GHz ± 0.03 % from 130 ns on, while the bias net ng moved
from 0.7504 V back to 0.7483 V over the first 100 ns.

Cause: the ring starts from a static operating point, where its supply node vring sits
65 mV above its running value. The step couples into vtoi's and band_dac's mirrors and
from there into the bias.

Fix: vring gets an `.ic` at the running value that the oscillator fit measured. In the
same pre-run at tt the frequency then stayed within 0.05 % of its final 1.198 GHz from
40 ns on, so the pre-run lasts 100 ns and the frequency is taken over its last 30 ns. The
closed run starts from the pre-run's end state rather than from the start, so it does
not pay for the settling again.
