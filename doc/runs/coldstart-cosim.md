# The model's cold start against the co-simulation, tt

Co-simulation: bench logic's Verilator controller with the transistor bias, PFD, pumps,
filter, lockdet and vmon and the behavioural ring of `tests/cases/tt.txt` (bench model on
529e93e's cells). N = 30 is bench logic's own run in the clean-clone CI run of 792a43c;
N = 20 and N = 23 are `tclsh benches/cosim.tcl` outside CI, on copies of 792a43c with
`N_RESET` set to 20 and 23 in `rtl/falix_pkg.sv`, with bench model's tt header (3.7 CPU
minutes each). Times from the co-simulation's pins file (cp_en rising is ACQUIRE's start),
from the reset's release.

Model: `python3 -m model` on bench model's inputs at tt (`signoff sim signoff/falix.toml
model --corner tt`, the clamp and compliance of a145ea5 on 792a43c's cells), times from
the enable, one reference edge before the reset's release. At N = 30 the search is forced
to the co-simulation's counts (`python3 -m model forced ... --n 30 --counts 31 35 33`); at
N = 20 and 23 the model's own search takes the co-simulation's path (bands 4, 2, 1, 0, band
0 kept, the same codes), and the range is over the eight positions of the band comb.

| N | Band, codes | Co-sim ACQUIRE, flag (µs) | In ACQUIRE (edges) | Model ACQUIRE, flag (µs) | In ACQUIRE (edges) | Model early by (edges) |
|---|---|---|---|---|---|---|
| 30 | 5, 9 10 | 3.650, 6.300 | 106 | 3.675, 4.875 to 5.225 | 48 to 62 | 44 to 58 |
| 20 | 0, 0 3 | 4.650, 7.425 | 111 | 4.675, 6.675 to 7.075 | 80 to 96 | 15 to 31 |
| 23 | 0, 2 5 | 4.650, 7.375 | 109 | 4.675, 5.800 to 6.600 | 45 to 77 | 32 to 64 |

At N = 20 the two agree within one count window (32 edges); at N = 23 and 30 the model
flags one to two windows early. The co-simulation spends 106 to 111 edges in ACQUIRE in
all three. Every co-simulation locked inside 8 µs, the latest at 7.425 µs (N = 20), 0.35 µs
after the model's worst case at tt (7.075 µs, N = 20).

Not run: the co-simulation at ss (N = 20 and 21): ngspice stopped on a BSIM4 parameter
check of a pmos in the bias cell (Pclm not positive) with the ss header of a bench osc run;
the cause is not found. The cause of the gap is in the note on the model against the
co-simulation.
