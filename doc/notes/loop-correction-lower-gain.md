# Loop: one wrong correction at ss and ss_cold with the plan's pump currents

Seen: with the pumps at the plan's currents at N = 30 (cp_int 4.98 µA, cp_prop 34.6 µA
at tt, code 7), bench loop's transistor run gave `wrong_corrections = 1` at ss and at
ss_cold (`signoff sim signoff/falix.toml loop --corner C`), and none at tt, ff and
ff_hot. The settling runs locked at every corner, and no count was wrong.

| Corner | Settling run's static error | Cycle counted wrong | Its distance from the static error | vint's change in it |
|---|---|---|---|---|
| ss | −5.8 ps | 258.5 ns, fb leads by 35.9 ps | −30.1 ps | +0.0007 mV |
| ss_cold | −3.1 ps | 475.4 ns, fb leads by 39.5 ps | −36.4 ps | +0.011 mV |

Cause: both cycles lie at the transistor loop's own rest point, where vint's change per
cycle crosses zero (between fb leading by 24 and 36 ps at ss). That rest point sits
30 to 45 ps from the settling run's static error because the transistor divider's fb
rises slower than the settling run's behavioural fb (note on the wrong correction at
ss). The judge counts cycles more than 30 ps from the static error, so a cycle at the
rest point may count either way. With the lower loop gain the transistor run comes to
its rest point more slowly and spends its last judged cycles there; with the first
plan's currents it had passed at every corner.

Fix: not in the pumps. The faster fb driver tried in the note on the wrong correction at
ss moves the transistor loop's rest point onto the settling run's; it is the open item
`test.loop_fb_edge`.
