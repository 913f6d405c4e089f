# outbuf: duty and swing at the 200 fF pin

outbuf drives the clock pin (200 fF) from ring_buf's ck. It is a chain of four
inverters: minimum devices at ck, then 1.1/0.42, 3/1 and 15/5 um (pmos/nmos, L 0.15). The
pin follows ck.

## Seen

The first outbuf was three inverters (0.84/0.42, 2/1, 8/4 um). In a design deck at tt,
fed an ideal 50 % clock at 1.2 GHz with 60 ps edges, its pin had 20-80 % edges of 219 and
151 ps, a swing of 1.63 V and a duty of 42.2 %; at ss the edges were 249 and 203 ps and
the swing 1.42 V of 1.71 V. On the ring's own clock the pin's duty was 44.8 % at tt
(design review, R23).

## Cause

Two faults. The last stage was too small for 200 fF, so the pin never reached the rails
in half a period at ss. Its pmos at twice the nmos was also too weak, so the pin rose
slower than it fell and its high time shrank. Each inverter adds its rise-fall skew to
the duty, alternating in sign along the chain, so an odd chain keeps one stage's skew.
That skew follows the pmos-to-nmos strength, which moves with temperature: the pmos is
relatively weakest at ss_cold. A three-stage chain with a 18/6 um last stage still spread
from 51.0 % (ss_cold) to 57.4 % (ss) on an ideal clock.

## Fix

A last stage of 15/5 um (P:N 3) for the swing, and four stages in two pairs of about
equal delay: the first two small, the third (3/1 um, P:N 3) about as slow as the last.
Within each pair the skews cancel, so the duty holds over temperature. The same design
deck, ideal 50 % clock at 1.2 GHz, with the second pmos at 1.0 um:

| Corner | Duty (%) | Swing (V) | Rise 20-80 (ps) | Fall 20-80 (ps) | Power (mW) |
|---|---|---|---|---|---|
| tt | 51.3 | 1.82 | 126 | 119 | 1.04 |
| ss | 52.0 | 1.67 | 150 | 155 | 0.91 |
| ff | 49.3 | 1.92 | 108 | 93 | 1.14 |
| ss_cold | 51.4 | 1.71 | 161 | 128 | 0.90 |
| ff_hot | 52.4 | 1.90 | 115 | 135 | 1.17 |

The swing includes the pin's overshoot past the rails. The power is outbuf's supply with
the 200 fF pin, of which the pin's own C V^2 f is 0.78 mW at tt. It is 1.04 mW at tt
against a budget of 1.0 mW. A 13.5/4.5 um last stage met 1.01 mW but left 1.62 V of swing
at ss, and the 15/5 um stage was kept for the swing.

On the ring's own clock the pin's duty sat lower, because ring_buf's ck is high for
only 48.0 % at tt and 46.5 % at ss once the ring carries its start-up seed (note on the
oscillator's start). Each 0.1 um on the second stage's pmos moves the pin's duty by
about 1.3 %, and 1.1 um centres it. Bench startup, ring's own clock, runs on commit
ec70bfe:

| Corner | Duty (%) | Swing (V) | Rise 20-80 (ps) | Fall 20-80 (ps) | outbuf power (mW) |
|---|---|---|---|---|---|
| tt | 49.61 | 1.817 | 127.0 | 120.2 | 1.026 |
| ss | 47.89 | 1.667 | 149.5 | 156.5 | 0.890 |
| ff | 49.48 | 1.920 | 108.1 | 93.2 | 1.110 |
| ss_cold | 48.92 | 1.708 | 161.2 | 129.5 | 0.864 |
| ff_hot | 52.82 | 1.889 | 115.5 | 134.2 | 1.207 |

The power at tt, 1.026 mW at 1189 MHz, is 3 % over the 1.0 mW budget.
