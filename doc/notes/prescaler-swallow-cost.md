# prescaler bench: over its CPU budget, swallow_ctr's count side

Seen: bench prescaler took about 16 to 19 CPU minutes a run, and its time-out is 15.
In a 100 ns cut of the bench's S = 0 lock deck at tt (a scratch deck), the whole deck took 22.8 s
and 13.6 s without swallow_ctr. swallow_ctr had 176 devices. 108 of them were the count
side, off the select path: two count flops and two enable flops (en, enb), each a static
transmission-gate flop with two keepers, plus load muxes, decrement and zero detect.
Cause: the cost of a time point grows with the device count of the switching logic.
swallow_ctr cost 21.1 s with 176 devices and 14.4 s with 112 (200 ns of the bench's
lock_s1 deck at ss, less the deck without swallow_ctr), so about the same per device.
Fix: the count is now a 3-bit thermometer (t2 t1 t0). Each bit is a dynamic C2MOS flop
with no keeper, clocked by pout's rise, and its next-state gate sits in the master:
t2' = load s1 s0, t1' = s1 (load + t2), t0' = (s1 + s0) (load + t1). en = t0 comes from
the last slave and enb from one inverter. The clock buffer drives 12 clock gates. This
is 44 devices in place of 108, so the cell has 112 in all. The pointer flops, their clock
buffer (cp, cpd), the copies and the AOI22 next-state gates are unchanged, and so is the
first stage of the count clock buffer (the load on pout).
Result:
- timing deck at tt: 17.1 s (base 22.8, without swallow_ctr 13.6; two runs at a time).
- 200 ns of the bench's lock_s1 deck at ss: 45.2 s, against 51.9 s for the old cell and
  30.8 s without swallow_ctr. The 68 pointer devices now cost most of what is left.
- bench prescaler at ss: miscounts 0, window margin 133.444 ps, t_path_max 549.193 ps,
  fb_period_errors 0, cpu_min 14.17. The old cell in the same run gave 133.373 ps,
  549.264 ps and 14.55.
- bench prescaler at tt: miscounts 0, window margin 255.391 ps, t_path_max 429.135 ps,
  fb_period_errors 0, cpu_min 14.55.
- bench prescaler_top at ss: search_miscounts 0, front_lost_edges 0.
- pout's rise to enb's edge: at most 491 ps on an ideal 1.74 GHz clock with S = 3, against
  518 ps for the old cell. That scratch deck mixed ss and tt model files, so it is a
  comparison of the two cells only.
The bench's CPU time is now under its time-out, but only by a little. program_ctr was
made lean next (see the note on the program counter).
