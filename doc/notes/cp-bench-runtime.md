# cpfilter bench: over its time-out in CI

Seen: CI of 1607e0a stopped bench cpfilter at tt and at ss after its 10 minutes
(`make review-r6`). Run alone at tt on an idle machine, the bench took 9 min 28 s;
its DC deck alone took 6 min 40 s.
Cause: the DC deck held 33 pump instances (each pump, each of the eight codes, up
and dn held on) and swept them in one 201-point sweep. ngspice took over 3 minutes
only to set that deck up, and under signoff's start-up (`ngbehavior=hsa`) about a
third of the sweep points fell back to gmin stepping, about 0.25 s a point.
Fix: five instances (cp_int and cp_prop with up held and with dn held, and the idle
cp_int), the code bits from sources set by `alter` between sweeps, one sweep per
code. Code 4 sweeps vo over 0.10 .. vdd - 0.10 V in 10 mV steps (window, currents,
leakage); the other codes sweep only the control window 0.40 .. vdd - 0.40 V in
25 mV steps, which now holds the window's ends exactly. The DC deck takes 2 min and
the bench 5 min 1 s at tt (`signoff sim signoff/falix.toml cpfilter --corner tt`);
the bench's time-out is 15 minutes. Its figures at tt are those of the old deck but
for the mismatch, 2.411 % (cp_int) and 1.898 % (cp_prop) against 2.382 and 1.849:
the new grid holds vo = 0.40 V exactly, where the mismatch is largest.
