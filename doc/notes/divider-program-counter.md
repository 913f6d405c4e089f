# Divider: the program counter's cost and its detect path

program_ctr was a synchronous 4-bit down counter with a decrement chain, a load multiplexer
on every bit and buffered state complements: 158 transistors. In the 100 ns timing deck of
bench prescaler (tt, 1.2 GHz, S = 0), it made up about 9 s of 23 s of analysis time.

It is now a 4-bit ripple counter of TSPC toggle flops that counts up from 2, with a static
cover gate against P, a registered load and a registered fb: 100 transistors. The ports,
the load and fb flops with their output buffers, and the protocol are as before. The
counter flops are preset to v = 2 while load is high (an nmos on node b and a pmos in series
with the precharge, both on load), so the count needs neither a multiplexer nor a decrement
chain. cov = (v covers P) first rises at v = P for P from 2 to 15, and
load' = hold or (cov and not load).

The timing deck was run one deck at a time, beside other work on the machine, so the times
spread by a few seconds:

| Deck (tt, 100 ns) | Total analysis time |
|---|---|
| bench deck with the old cell | 21.0 to 22.9 s (three runs) |
| bench deck with the ripple counter | 14.1 to 17.8 s (three runs) |
| bench deck without program_ctr | 14.2 s |

Bench prescaler (`signoff sim signoff/falix.toml prescaler --corner tt --samples 0`, and the
same at ss, before the entry fix below) gave 0 miscounts and 0 fb period errors at both corners, window margins of
255.29 ps (tt) and 133.58 ps (ss), and 14.1 and 13.8 CPU minutes.

## Detect path at ss

Seen: development deck of the cell alone (scratch, not a bench; ideal pout, high 2T and low T on every cycle with T = 575 ps, the
1.74 GHz swallow cycle), ss at 1.71 V and 125 C. Every period for P = 8 and P = 6 was one
cycle too long (9 and 7); P = 2, 5, 7 and 15 were right. With pout high 2T and low 2T (no
swallow) at the same T, every P was right.

Cause: the detect path from the pout rise to the load flop is the clock buffer (220 ps), up
to four ripple stages (200 to 360 ps each), the cover gate with its four pmos in series
(380 ps) and its inverter. For 7 to 8 it ended 1.85 ns after the pout rise, and the load
flop's node a can rise only while pk is low, so it missed the next rise 1.725 ns later. These
delays are from the first sizing; after it the clock buffer's first stage (1.28/0.64 um) and
bit 0's output stage (1.26 um) were widened, and the same deck still gave periods of 9 and 7.

Why it stands: the detect falls in cycle P - 2 of a period and only the first S cycles are
swallowed, so at P >= S + 2 the detect cycle is a whole 4T. With P from 5 to 8 and S at most 3
that holds for every N from 20 to 30. A P below S + 2 (N below 20) would need the detect
registered once more.

## Counter entry after power-up

Seen: `signoff sim signoff/falix.toml prescaler_top --corner ss --samples 0` gave
search_miscounts 1 (one divider period of 30 VCO periods for 29, the first judged), and
bench prescaler at ss_cold gave 2 wrong prescaler periods at S = 1 and none at the other
swallow values. In the ss search deck fb passed a rail twice in the first 0.25 ns. In the
ss_cold S = 1 deck the ring ran only from 30 ns, pout had two edges before it, and one
swallow fell a prescaler cycle late about 100 ns in, 17 cycles after the ring started.

Cause: the bench. Its skip of two divider periods was counted from time zero, so edges
before the ring ran used part of it, and the counters, which have no reset, were judged
before they had entered their sequence (at most 17 prescaler cycles from any state).

Fix: bench prescaler finds the ck rise from which the ring runs (the last after a period
over 3 T) and judges pout and fb only after 24 pout periods from there; each deck holds
24 entry cycles in place of two divider periods. On the data of that ss_cold run, S = 1
then gave no wrong period over the 240 periods the shorter deck held.
