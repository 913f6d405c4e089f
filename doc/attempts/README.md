# Attempts at missed limits

One short record a file, `ROW-N.md`, for each attempt at a limit of the specification
that is still missed: what was changed, the run that measured it (bench, corner) and
the figure it gave. After three recorded attempts and an analysis that shows the limit
out of reach, the row's `out_of_reach` names the three records.

| Row | Attempts | Status |
|---|---|---|
| drift_hold (project row) | drift_hold-1, drift_hold-2 | met at the five corners after attempt 2 (bench osc) |
| budget.prescaler_cpu (the plan's budget, not a limit) | budget.prescaler_cpu-1, -2, -3, -4, -5, -6 | 6.9 to 7.8 CPU minutes a run at tt, ss, ss_cold, ff_hot and two tt samples, 12.4 at ff, against 5 (signoff sim runs of attempt 4); a mismatch sample's run 6.7 to 8.1, about 8 % less than before attempt 5 (signoff sim runs of attempt 5); attempt 6 (looser Newton tolerances) stopped at the trim deck, the ring's period still moving 1.75 % after 160 periods |
| budget.cp_int_offset (the plan's budget, not a limit) | budget.cp_int_offset-1 | 48.2 ps at code 2 and 40.0 ps at code 7, window's low end at ss_cold, against 15 (bench cpfilter, signoff sim runs of attempt 1) |
| budget.vco_noise (the plan's budget, not a limit) | budget.vco_noise-1, -2 | 4.1e-11 (tt) and 3.5e-11 (ss) A/sqrt(Hz) at 1 MHz against about 2e-11 (bench osc, attempt 1); attempt 2 gave 4.5e-11 and 4.6e-11 in design decks and was not committed |
| supply_pushing (project row) | supply_pushing-1, -2, -3, -4 | 179.3 to 251.3 MHz/V at the five corners against 60 (clean-clone CI run of 792a43c); attempt 4's supply canceller met the row at the five corners (-1.9 to +53.8 MHz/V) but failed bench loop at ff in the CI run of f046c1f and was taken back |
| pump_on (project row) | pump_on-1 | attempt 1 met the row (1.2 ns at ss) but raised cp_int's offset about sevenfold (bench cpfilter at ss) and was left out; the pfd held in reset while cp_en is low met it with the offsets kept (note on the pumps' turn-on) |
| bandwidth_low (the model over N, the window and the counts, with the gains held inside one transient) | bandwidth_low-1 | attempt 1 brought the held gains within 3.1 % of the settled ones but raised the supply pushing by 13 to 17 % and was left out; the same with a 72 fF coupling from vdd into nbf (note on the held oscillator gain) met the row at the five corners, 1.44 MHz at ss at worst (clean-clone CI run of 882d670) |
