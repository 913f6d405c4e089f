# Sign-off run time

## Decks run side by side

Seen: bench prescaler at tt (`signoff sim signoff/falix.toml prescaler --corner tt`)
timed out at its 15 minutes with its four lock decks started at once, and bench osc ran
several times slower than alone while the sign-off run had eight benches going.

Cause: signoff gives each bench run one core. A bench that starts its decks side by
side puts four ngspice runs on that core, and with eight runs at once the sign-off run
had up to 38 ngspice processes on 8 cores.

Fix: `::osc::run_all` runs a bench's decks one after the other. Each bench prints its
own CPU time (`cpu_min`) as its last figure, and `.ci/run` prints it beside the bench's
budget.

## Where the prescaler's time goes

Seen: bench prescaler at tt takes about 16 to 19 CPU minutes (four lock decks of about
0.94 µs each, 4 min 40 s each beside three other ngspice runs, plus 1 minute of tuning),
against a budget of 5. Its run times out at 15 minutes under load.

Measured on a 100 ns cut of the S = 0 lock deck at tt (one ngspice, trap, 16.7 ps
maximum step, device bypass, 6,000 time points, about 4 Newton iterations a point):

| Deck | Devices | Equations | Analysis time |
|---|---|---|---|
| as the bench writes it | 541 | 3,024 | 22.4 to 24.1 s |
| without swallow_ctr | 365 | 2,052 | 12.0 s |
| without program_ctr | 383 | 2,149 | 14.4 s |
| without both counters | 207 | 1,175 | 7.2 s |
| KLU in place of the default solver | 541 | 3,024 | 19.6 s |

Loading the devices is about 60 % of the time. The counters are 62 % of the devices
and about 70 % of the time, so the cost follows the device count, and the plan's
budget of about 210 devices for ring, prescaler and counters cannot hold with the
counters of the first cut.

Fix in progress: leaner counters (dynamic flops on the count side, the select path
unchanged). The budget row `budget.prescaler_cpu` in `signoff/pending` holds the
current figure.
