# Attempts at missed limits

One short record a file, `ROW-N.md`, for each attempt at a limit of the specification
that is still missed: what was changed, the run that measured it (bench, corner) and
the figure it gave. After three recorded attempts and an analysis that shows the limit
out of reach, the row's `out_of_reach` names the three records.

| Row | Attempts | Status |
|---|---|---|
| drift_hold (project row) | drift_hold-1, drift_hold-2 | met at the five corners after attempt 2 (bench osc) |
| budget.prescaler_cpu (the plan's budget, not a limit) | budget.prescaler_cpu-1, -2, -3 | 8.9 to 10.1 CPU minutes a run against 5 (signoff sim runs of attempt 3) |
