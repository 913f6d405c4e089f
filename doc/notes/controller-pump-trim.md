# Controller: failures met while adding the pump trim

The controller now loads both 4-bit pump codes from the table of the search's first count
(`rtl/falix_pump_table.svh`). Two problems showed up while it was built and run.

## The synthesis check could not find the pump table

Seen: `yosys -c rtl/synth_check.tcl` stopped with "'rtl/falix_pump_table.svh': No such file
or directory" in `rtl/falix_pkg.sv`, while Icarus compiled the same package.

Cause: the two tools look for an included file in different places. Icarus searches the
working directory, so it needs the path from the project's root, and slang searches the
including file's own directory and its `-I` folders.

Fix: the package includes the table by its path from the root, and the synthesis check
passes `-I .` to read_slang. Both run from the project's root. The check then passed with
no latch (1212 cells, 216 flip-flops, commit 07abe35).

## The trimmed codes cost an acquisition window at tt and N = 20

Seen: bench logic on commits 07abe35 and af82d02 (`signoff sim signoff/falix.toml logic --corner tt
-j 1 --samples 0`). The cold start at tt and N = 20 raised lock at 6.97 µs, against 6.14 µs
with the codes of N before the trim (commit 15b8c5b). The first count was 48, so the codes
were 0 and 3 (6 and 9 units).

Cause: the smaller currents settle the behavioural loop more slowly. A copy of the bench
outside the repository, printing the lock test's state at the end of each acquisition
window, showed 15 of the 16 quiet cycles at the end of the second window, so lock waited
for the third. The same copy with both codes forced to 4 (10 units, the earlier code of
N = 20) locked at the end of the second window, as the bench did before the trim.

Fix: none in the controller. The time is within the specification's 8 µs and above the
plan's 6.8 µs budget. The case files' pump currents were converted from the 3-bit pumps,
not measured, so the figure is to be taken again once bench model measures the 4-bit
pumps.
