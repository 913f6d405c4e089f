# Bench prescaler: device bypass in the phase spacing figure

Seen: bench prescaler took quad_spacing_err_ps over the last 60 VCO periods of its S = 0
lock deck, which runs with device bypass on (`bypass=1` in the oscillator library's
transient options). Bypass moves the ring's period from cycle to cycle, and the figure, a
worst case over about 56 spacings, reads that movement as spacing error.

Fix: the S = 0 lock deck runs on for 84 VCO periods (21 prescaler cycles) after its judged
cycles, at the same fixed vint, with bypass off. Its control block stops the run at the end
of the judged cycles, sets `option bypass=0` and resumes. The figure is taken over 60 of
those periods, after 16 periods of settling. The bench also prints quad_period_sigma_ps,
the standard deviation of ck's periods over the same span, as an upper bound on the
figure's numerical floor. That sigma also holds a real even/odd alternation of ck's
period of about 3 ps (ck's load differs on alternate cycles), so it is not the floor
itself.

Two ngspice details matter here. The stop condition stays true once met, so it is deleted
before `resume`, or the run stops again at the next time point. The stop is reported as
"run simulation interrupted", which the oscillator library's log check takes as an error,
so bench prescaler allows that one line, once, in the deck that stops.

## Result

Bench prescaler at the five corners (`signoff sim signoff/falix.toml prescaler --corner C
--samples 0`, commit f59bfb1). The "off" spacing error and period sigma are the bench's
own figures. The rest was read again from the S = 0 deck's data: "on" is the last 60
periods before the tail, bypass on, and the residual is the standard deviation of ck's
periods about their even and odd means.

| Corner | Spacing error on, ps | Spacing error off, ps | Period sigma on / off, ps | Residual on / off, ps |
|---|---|---|---|---|
| tt | 9.65 | 7.92 | 1.88 / 1.58 | 1.02 / 0.010 |
| ss | 12.98 | 12.20 | 1.83 / 1.76 | 0.43 / 0.043 |
| ff | 6.59 | 5.61 | 1.83 / 1.38 | 1.20 / 0.062 |
| ss_cold | 18.91 | 18.06 | 1.86 / 1.76 | 0.58 / 0.065 |
| ff_hot | 7.80 | 6.91 | 1.63 / 1.55 | 0.38 / 0.091 |

Bypass added 0.4 to 1.2 ps of cycle-to-cycle jitter (0.05 to 0.14 % of the period) and 0.8
to 1.7 ps to the figure. With it off, the residual is below 0.1 ps, so the spacing error at
ss and ss_cold comes from the circuit. Its pattern repeats every ph0 cycle (at tt about
-8, +6.5, +0.5 and +0.5 ps for the four spacings), the master-to-slave offset of quad_div2
described in the note on the quadrature latch choices.

The tail adds 7 % to the S = 0 deck's time points at tt (70 ns to 981 ns), under 2 % to
the bench's four lock decks, and runs without bypass's saving on those points.
