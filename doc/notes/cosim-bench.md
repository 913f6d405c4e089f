# Co-simulation: failures met while building its deck

The co-simulation (`benches/cosim.tcl`) was first run on its own at tt, with the header
and netlist of a bench logic run, before bench logic ran it. Three faults of the bench
showed up, none of the controller or the cells.

## The operating point did not converge

Seen: the first deck solved an operating point with bias_en low and every controller pin
at 0 V. Dynamic gmin stepping, true gmin stepping and source stepping failed one after
the other, and ngspice went on to a transient operating point. That run was stopped there
for the next fault, so whether the transient operating point would have converged is not
known.

Cause: with the bias off, the pumps' and vmon's nodes have no defined level, much as in
the search deck of bench loop, whose operating point does not converge with the pumps off.

Fix: the transient starts from 0 V on every node (`uic`), as at power-up. The controller
holds the core in reset and then in BIAS for 20 reference cycles, and preset brings vint
from 0 V to vpreset before the search counts, so nothing in the run depends on a solved
operating point. In bench logic on commit 051e468, vint was 3.3 mV below vpreset 0.5 µs
after the reset release and 0.03 mV below it when the first count began.

## ngspice ran on two threads

Seen: the first run used about 200 % of a core in `ps`.

Cause: the deck is run by the bench's own ngspice call, and the thread count that signoff's
start-up file sets was not in force there.

Fix: the deck sets `num_threads=1` before the run and the bench runs ngspice with
`OMP_NUM_THREADS=1`. The later runs used one core.

## vlnggen named the shared object `.so`

Seen: after `ngspice vlnggen` the build folder held a file `.so` and no
`falix_ctrl_cosim.so`.

Cause: vlnggen takes the object's name from the last argument ending in `.v`. The sources
end in `.sv`, so the name is empty.

Fix: the bench renames `.so` to `falix_ctrl_cosim.so` and fails when no object was built.
