# bias: vref could not carry the loop filter's DC current; V/R loop railed

Seen (design decks of bias alone, not project benches):

- tt, operating point: the V/R loop's OTA sat at 1.75 V and fb stayed at 0.86 V against
  vdiv 0.90 V, so the pump references were 6.4 uA, not 10 uA. Cause: pfet_01v8 at L = 1
  needs |Vgs| near 1.3 V at 10 uA, and the regular-Vt follower with its source at 0.9 V
  had no overdrive left. Fix: lvt pmos mirrors and an lvt follower; iref_cpi 10.0 uA at tt.
- tt, a 25 uA DC load on vref (the prop pump's average current through R_P during
  acquisition): vref fell by 1.6 V, because the unity 5T OTA can only source its tail.
  Fix: an OTA loop around a follower pair (native nmos sources, lvt pmos sinks) biased
  by a diode stack with its own current source and sink, so the OTA only corrects.
  Same deck after the fix: +-25 uA moves vref by 1.5 mV (tt) to 11 mV (ss_cold); the
  50 uA, 200 ps pulses every 25 ns move it about 5 mV (tt, ss, ss_cold, ff_hot).
- ff_hot, en = 0: 79 uA from vdd. Cause: the divider, opened at its bottom, pulled vdiv
  to vdd; the vref OTA's input then fed its output, pulled low by the disable switch.
  Fix: the divider switch at the top, so vdiv falls to 0 when disabled; en = 0 now draws
  2.8 uA at ff_hot (leakage) and under 0.4 uA at the other corners.
