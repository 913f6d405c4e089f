# Loop bandwidth outside its window at ss and ff with the pump codes of N

Seen: bench `model` at the five corners (signoff sim on 1fb3ad3, pumps at the plan's
currents, 8 + code = ceil(N/2)) gave bw_min_mhz 1.23 at ss (N = 30, band 7) and
bw_max_mhz 3.64 at ff (N = 21, band 0), against 1.3 and 3.0 MHz. The phase margin was met
(58.7° at the worst).

Cause: the crossover goes as K_P I_P R_P / N, and I_P R_P is flat over corners (the pumps'
unit current and R_P are set by one resistor type). K_P / f at the lock point spreads
from 0.258 per volt (ss, N = 30) to 0.864 per volt (ff, N = 20), 3.3:1, where the
window holds 2.3:1 and the code of N takes out only 1.5:1. K_I / f spreads 1.9:1 as well,
although vtoi's integral path is set by a resistor: the spread lies in the ring's
d ln f / d ln I (a slow ring needs more current for the same frequency), so degenerating
vtoi's proportional pair would not cut it. K_P / K_I stays within 0.69 to 0.78 at every
corner and N.

Fix: the controller sets both pump codes from its first search count. That probe counts fb
at band 4 with vint at vpreset, a current set by the same resistor type, so
M / C4 = f_target / f4 tells how far the ring must be pushed above its speed at a fixed
current. Over the five corners and N, the units that centre the bandwidth follow one power
of M / C4 within +19 % and -16 %. The pumps take 15 (M / C4)^1.2 (proportional) and
14 (M / C4)^2.1 (integral), picked from a scan of the four constants (the integral pump falls faster at the fast corners, which lowers the zero against the
crossover there and holds the margin; the zero then falls to 233 kHz at ss, under the plan's
300 kHz). Both pumps became 4-bit DACs, 6 + code units, so
that the codes span 14 to 49 µA and 2.0 to 7.0 µA. The residual spread is temperature:
at the same M / C4 the hot corners need about a quarter more current than the cold ones.

The fit was made in the model on the block decks of the runs above, with a count of ±1
and every vint of the control window: 1.43 to 2.75 MHz and at least 59.6° before the pumps
changed. The figures of the changed cells are in the README's table, with their runs.
