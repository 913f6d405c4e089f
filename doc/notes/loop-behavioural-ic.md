# Behavioural loop: ngspice crashed on an .ic at vint

Seen: bench `loop_swap` at tt with every block behavioural (`FALIX_BEHAVIOURAL="pfd
cp_int cp_prop loop_filter bias vco divider vmon"`). ngspice ended with a
segmentation fault at the start of the transient whenever vint carried an `.ic` or a
`.nodeset`; without it, and with `uic`, it ran.

Cause: the behavioural cp_int holds vint at vpreset through ngspice's voltage-controlled
switch (`sw`); with the operating point forced at that node the switch model crashed
ngspice (a simulator fault, not the circuit's). A first version of the behavioural vco,
a 1 F integrator with no DC path, also gave a singular operating point.

Fix: with the behavioural cp_int, vint starts at vpreset through its switch, and the
loop acquires from there; the transistor cp_int keeps the `.ic` at the oscillator's
vint. The behavioural vco's phase integrator starts at t > 0 and has a 1 GOhm leak, so
its operating point exists. Result after the fix, same bench and corner: locked,
freq_error_ppm 8.5, static_phase_error_ps 5.9, 40 up and 40 dn pulses in the last
microsecond.

The same crash came back with the transistor cp_int and the other blocks behavioural
(bench `loop_swap`, tt): the `.ic` at vint, beside XSPICE devices, crashed ngspice
whatever drove the node. Fix: no `.ic` at vint in any loop deck; a bench-only B-source
pulls vint to the oscillator's value with 10 mS at the operating point and lets go
after 1 ns. A 0.3 µs run of that deck then ran clean.
