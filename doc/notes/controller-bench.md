# Controller: failures met in its first bench runs

The controller's Icarus bench (`rtl/falix_ctrl_tb.sv`) was run case by case on a tt case
file while the RTL was written. Three faults of the controller or the bench showed up.

## The band override took effect one search late

Seen: case band_override at tt. After a write of band 0 with the enable set, the next
search counted band 4, 2 and 3 as if no override were set, then kept band 4.

Cause: the write and the entry to SEARCH fall on the same clock edge. The entry set the
first band from the override register's old value, since the written value lands on the
same edge.

Fix: the first band is set with P, S and the pump codes in the search's first hold cycle,
one edge after the entry, when every written register holds its new value. The case passed
afterwards at tt, ss and ff.

## A loop settled beyond a trip point cycled through LOCKED and LOST

Seen: case out_of_reach_low at tt, with the band table scaled so that band 0 at the
window's low edge lies 15 % above 20 f_ref. The loop settled with vint below vmon's low
trip point, ACQUIRE passed its count and phase tests, LOCKED saw vlow at once, and the
controller went round SEARCH, ACQUIRE, LOCKED and LOST for 45 µs with lock blinking and no
failure status.

Cause: ACQUIRE ignores vmon, as it must during settling, but its lock test did too, so a
loop outside the control window could be declared locked.

Fix: the lock test also needs vlow and vhigh low. A loop beyond a trip point now stays in
ACQUIRE until the timeout, and the third retry ends in FAIL. The loss tests are still not
armed in ACQUIRE.

## A fast temperature ramp broke lock through the phase check

Seen: case temperature_ramp_down at tt with the 165 °C ramp over 30 µs and a 40 % drift
(a ramp of about 16 MHz/µs at 1.2 GHz). Lock fell 0.5 µs after the ramp began, with vint
far from either trip point.

Cause: the bench. A type-2 loop follows a frequency ramp with a constant phase error,
which at this rate passed lockdet's window, so phase_ok failed twice in 8 cycles. A die
warms over milliseconds.

Fix: the ramp takes 100 µs, and the case ends 20 µs after vint reaches a trip point. Both
ramp cases then dropped lock at the trip and relocked within 5 µs at tt, ss and ff.

## Unknown outputs reported on known values

Seen: every case reported unknown outputs from the first clock edge, while a display of
the same outputs showed only 0 and 1.

Cause: Icarus 13's `$isunknown` returns 1 for a concatenation of three or more known
operands (checked in a three-line scratch module).

Fix: the bench tests its outputs with a reduction XOR compared against 1'bx, which is x for
any x or z bit.

## Check of the bench's divider checks

The divider checks never fire on a correct controller, so they were tried once on a scratch
copy of the RTL (not committed) that loads P and S one cycle after hold falls. Case
write_n_fb_phase_sweep at tt then reported 48 changes of P or S with hold low and 10 divider
periods other than the old or new N, and failed.
