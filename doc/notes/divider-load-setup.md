# Divider: the swallow counter missed load

Seen:
- development deck (spice/divider.sp on a 1.2 GHz PULSE clock, P = 8, S = 3), tt, first
  cut with load decoded by a NOR4 from the program counter: no swallow at all; load rose
  about 1.5 ns after pout's rise, at pout's fall.
- bench prescaler, tt (signoff sim, dev configuration), with load registered but the
  counter's clock buffer minimum: S = 1 gave 31 wrong prescaler periods of 250 and 31 wrong
  divider periods of 31; no select change.
- development deck at ss, 1.25 GHz and 1.2 GHz, with swallow_ctr's count clocked on
  pout's rise: one swallow too many per divider period (N 28 for 29): the count's enable
  reached the pointer flops' master too late before pout's fall.

Cause: swallow_ctr sampled load on pout's fall, while load went through pout's rise, the
program counter's clock buffer (18 TSPC clock gates on a minimum inverter), a TSPC flop,
two buffers, and swallow_ctr's next-state gates; pout was high only 1.3 to 1.5 ns. Then,
with the count moved to pout's rise, its enable went through a minimum clock buffer, a
flop, a NOR and an inverter before the pointer's next-state gates.

Fix:
- program_ctr registers load (load' = (v = 2) and not load) and has a 2/4 um clock driver;
- swallow_ctr's count and its enable (en, enb, each from its own flop, both polarities)
  are clocked by pout's rise, so load has a whole prescaler cycle to settle; only the
  pointer flops use pout's fall;
- count clock buffer 2/4 um, pointer next-state gates and master 2x.

Result, development deck: N = 29 right at ss from 1.2 to 1.5 GHz, ss_cold 1.3 GHz,
ff_hot 1.6 GHz, tt 1.2 GHz; from random power-up states (.ic on every state node, uic) the
divide ratio is right from the second divider period on (P = 8, S = 3 at tt, ss and ff;
P = 5, S = 1 at ss; P = 6, S = 2 at ff_hot; two to three states each).
