# Bench prescaler's CPU time, attempt 1: decks one after the other

Changed: `::osc::run_all` runs a bench's decks one after the other instead of side by
side, since signoff gives each bench run one core.

Run: `signoff sim signoff/falix.toml prescaler --corner tt --samples 0`, commit 2f99db0,
beside other work on the machine. It reached its 15-minute time-out with about 13 CPU
minutes spent, three of its four lock decks done (about 4 minutes each). Budget: 5 CPU
minutes a run.
