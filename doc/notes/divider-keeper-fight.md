# Divider: the pointer flop's master lost to its keeper at ff

Seen: development deck (spice/divider.sp on a 1.2 GHz PULSE clock, P = 8, S = 3), corner
ff (1.89 V, -40 C). Every divider period was 32: the Gray pointer never stepped, though
the swallow count loaded and counted down. tt, ss, ss_cold and ff_hot were right.

Cause: the C2MOS master node of each pointer flop was held by an always-on weak
inverter (W 0.42 um, L 1 um). While the master was open, its two series 0.84 um pmos had
to overpower that keeper's nmos; at ff and -40 C the node stopped at 0.68 V, below the
next inverter's threshold, so the new pointer value never reached the slave.

Fix: clocked keepers (a clocked inverter in the feedback, on only while its latch is
closed) on both the master node and the select line, so no stage ever fights its keeper.

Result, same deck: right divide ratio (29) at tt, ss, ff, ss_cold and ff_hot; window
margin 368 ps at ff.
