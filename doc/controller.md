# FALIX controller

The controller (`rtl/falix_ctrl.sv`) starts the analog core, picks its oscillator band,
releases the loop, reports lock, reacquires without a search after loss of phase alone and
restarts the search for every other cause of lost lock. It is
synchronous logic clocked by the 40 MHz reference (clk_ref), with one small domain clocked
by fb. Every search and lock parameter lives in `rtl/falix_pkg.sv`; the times below are in
reference cycles of 25 ns.

## Pins

The core pins match `falix_core`'s controller ports.

| Pin | Direction | Use |
|---|---|---|
| clk_ref | in | reference clock, the same net as the core's ref |
| rst_n | in | reset, asserted low at once, released on clk_ref |
| wr_en, addr[1:0], wdata[7:0] | in | register write, taken on clk_ref's rising edge |
| rdata[15:0] | out | register read, selected by addr |
| lock | out | lock flag |
| bias_en | out | bias cell enable |
| fast | out | bypass of vtoi's and band_dac's gate filters, high for FAST_CYCLES from bias_en's rise |
| boost | out | four times the reference currents into larger diode banks, high for BOOST_CYCLES from bias_en's rise |
| cp_en | out | releases the loop: while it is low the phase detector is held in reset, so neither pump acts |
| preset | out | holds vint at vpreset |
| band[2:0] | out | oscillator band |
| icpi[3:0], icpp[3:0] | out | integral and proportional pump codes, 6 + code units of current each |
| p[3:0], s[1:0] | out | division ratio N = 4P − S |
| hold | out | keeps both divider counters in load |
| fb | in | divider output |
| phase_ok | in | lockdet's phase check |
| vlow, vhigh | in | vmon's flags at the control window's edges |

fb, phase_ok, vlow and vhigh are asynchronous to the controller. vlow and vhigh pass two
flip-flops. phase_ok is sampled on clk_ref's falling edge, half a period after the edge it
judges, and then on the rising edge. fb clocks a free-running Gray counter that clk_ref
samples through two flip-flops, so a count window reads within one edge of the truth.

## Registers

| Address | Register | Bits | Reset | Write |
|---|---|---|---|---|
| 0 | N | 4:0 | 30 | 20 to 30 is taken and runs the search; any other value is refused, sets n_refused and keeps N |
| 1 | band override | 3 enable, 2:0 band | 0 | runs the search; with the enable set the search counts the given band once and keeps it |
| 2 | pump override | 7 enable, 6 pump (1 integral, 0 proportional), 3:0 code | 0 | runs the search; sets or clears the override of the selected pump only |
| 3 | status | see below | | bit 0 clears loss, bit 1 clears n_refused |

| Status bits | Field |
|---|---|
| 2:0 | state (RESET 0, BIAS 1, SEARCH 2, ACQUIRE 3, LOCKED 4, LOST 5, FAIL 6, RECOVER 7) |
| 5:3 | band |
| 6 | lock |
| 7 | loss, sticky |
| 9:8 | retries of the present acquisition |
| 10 | fail: the last acquisition ran out of retries |
| 11 | out_of_range: the search ended on band 0 or 7 more than 3 counts from M; cleared on lock |
| 12 | no_fb: the last count window saw no fb edge |
| 13 | n_refused, sticky |

Address 2 reads back the first count C4 in bits 15:8, icpi in bits 7:4 and icpp in bits
3:0. Each pump keeps its own override enable and code, both reset to 0, so one pump can be
forced while the other follows the rule below. P = ceil(N/4) and S = 4P − N. A write is
taken from the third rising edge of clk_ref after rst_n rises; an earlier one is lost, with
no flag, since every register is held in reset until rst_n has passed its two-flop
synchroniser. A write in RESET or BIAS is stored and used by the first search. A write in
any other state, LOCKED included, goes back to SEARCH at once, so N, the band and the codes
never change under a locked loop.

## Pump codes

Both pumps are 4-bit DACs over a fixed part, I = I_unit (6 + code). The loop's bandwidth
follows K_P/f of the ring, which spreads over corners and N, so the codes are trimmed from a
measurement of the ring. The search's first probe counts fb on band 4 with vint held at
vpreset for M reference cycles. That count C4 gives M/C4 = f_target/f4, how far the target
lies above the ring's frequency at a fixed current, and each pump takes
units = K (M/C4)^γ, rounded and clamped to codes 0 to 15. The table of C4 against the two
codes is generated from the model's rule into `rtl/falix_pump_table.svh` by
`python3 -m model codes --sv rtl/falix_pump_table.svh`, and `python3 -m model codes`
prints it. With the band override set the search does not count band 4, so both codes
follow N alone, 6 + code = ceil(N/2) (code 4 at N = 20, code 9 at N = 30). A pump's own
override takes precedence over both.

| Parameter | Value |
|---|---|
| Fixed part, code range | 6 units, 0 to 15 |
| Integral pump | K = 14.0, γ = 2.1 |
| Proportional pump | K = 15.0, γ = 1.2 |
| C4 from 0 (no fb) to 24 | both codes 15 |
| C4 of 32 | icpi 8, icpp 9 |
| C4 of 65 or more | both codes 0 |

The codes are loaded in the cycle the search ends, together with the chosen band, while
cp_en is still low. ACQUIRE turns the pumps on one reference cycle later, and the codes then
hold through ACQUIRE and LOCKED.

## States

```
RESET ──► BIAS ──(20 cycles)──► SEARCH ──(band chosen)──► ACQUIRE ──(lock test)──► LOCKED
                                ▲ ▲  ▲                      │                      │  ▲
                                │ │  └─(160 cycles, retry)──┘                      │  │
                                │ │                         └──(3rd retry)──► FAIL │  │
                                │ └─── LOST ◄──(search cause)──────────────────────┤  │
                                │                                   (phase alone)  ▼  │(lock test)
                                └──(search cause, or 160 cycles with a retry)── RECOVER
  any state but RESET and BIAS ──(write of N or an override)──► SEARCH
  search cause: a window off by 2 or more, vmon's vlow or vhigh, fb stopped, or the watchdog
```

- RESET: everything off, preset on, hold on. One cycle after reset, bias_en rises, and
  fast and boost with it.
- BIAS: waits for the bias cell and the ring to settle, pumps off, vint held at vpreset.
  boost falls BOOST_CYCLES after bias_en's rise, so the filtered gates settle back at the
  normal currents through the closed bypass, and fast falls FAST_CYCLES after it, before the
  search's first count window. Both rise again only with bias_en after a reset.
- SEARCH: raises hold, loads P, S and the first band one cycle later, and releases hold
  after two more cycles. Each probe then sets a band, waits 8 cycles and counts fb over
  M = 32 cycles. The probes are band 4, then two bands up or down, then one. A count below
  M means the band is slow. The search keeps every count and ends on whichever of the last
  band and its neighbour on the side the last count pointed to counted nearer M. A tie
  keeps the last band probed, with no further count. Only when that neighbour is band 0 it
  has not been counted yet, and a fourth probe counts it, so a tie there keeps band 0. The
  first probe's count is kept as C4. In the cycle after the last count the band and the
  pump codes are loaded.
- ACQUIRE: preset off, pumps on. A count window of M cycles starts on entry, follows the
  last one back to back, and starts afresh on the cycle where a run of cycles with phase_ok
  held begins, once a run. The loop locks at the end of a window that reads M ± 1 when
  phase_ok has held for the last 16 cycles and vint lies inside vmon's trip points, so the
  flag comes one window after the loop goes quiet. A settling loop's phase errors are
  normal here, so only the timeout acts. It runs on a counter of its own from the entry,
  which no restart of the window holds off, and after 160 cycles without lock sends the
  controller back to SEARCH with a retry. The third retry ends in FAIL. A window that
  locks on the timeout's own cycle gives lock.
- LOCKED: lock is high. The loss tests are armed on entry. A search cause (a window off by
  2 or more counts, vlow or vhigh, fb's count unchanged over two reference edges, or the fb
  watchdog) goes to LOST, which clears lock, sets the sticky loss bit and searches again
  without spending a retry. phase_ok failing twice in 8 cycles with no search cause on the
  same edge goes to RECOVER.
- RECOVER: loss of phase alone, as a supply droop or a runt reference pulse gives. lock
  falls and the sticky loss bit is set, but the band, the codes and the pumps stay. The
  count window and the quiet-run test run as in ACQUIRE, from the entry, and so does the
  160-cycle timeout with its retry; every search cause stays armed on every cycle and goes
  to SEARCH at once, without spending a retry.
- FAIL: pumps off, vint at vpreset, counters held. It is left by a register write or a
  reset.

## Timeouts and windows

| Parameter | Value | Reason |
|---|---|---|
| BIAS_CYCLES | 20 (0.5 µs) | with BOOST_CYCLES and FAST_CYCLES below, bench startup settles the ring to 0.5 % 98.5 ns or more before the first count window at the five corners (618fed3) |
| HOLD_CYCLES | 2 | P and S change one cycle after hold rises and hold stays two more cycles, so no reload can take half a change |
| SETTLE_CYCLES | 8 (0.2 µs) | the ring settles after a band step before a count starts |
| COUNT_M | 32 (0.8 µs) | one count is 3.1 %, so the search error stays within step/2 + 1/M |
| RANGE_COUNTS | 3 | an end band more than 3 counts (9.4 %) off is reported out of range |
| LOCK_OK_CYCLES, LOCK_COUNTS | 16, ±1 | lock on 16 quiet cycles and the count window that ends after them |
| LOSS_COUNTS, LOSS_PHASE_FAILS in LOSS_PHASE_SPAN | 2, 2 in 8 | a slip shows as a count off by 2 or repeated phase failures |
| fb stopped | count unchanged over 2 reference edges | in lock fb rises once a reference cycle, so its synchronised count moves at every edge, or over two when an fb edge falls on the sampling edge |
| ACQUIRE_CYCLES | 160 (4 µs) | well past a settling loop's first qualifying window, so a normal acquisition never times out. Its own counter lets a loop that slips before every window's end still retry |
| BOOST_CYCLES | 14 (0.35 µs) | long enough for the boosted currents to slew the filtered gates, which carry 20 to 30 pF; it must end before fast, and elaboration stops otherwise |
| FAST_CYCLES | 24 (0.6 µs) | 10 cycles after boost, so the gates follow their diodes at the normal currents before they are held (note on the fast start); it may not exceed BIAS_CYCLES + SETTLE_CYCLES, so that fast is low before the first count window, and elaboration stops otherwise |
| RETRY_MAX | 3 | then FAIL, so a target out of reach ends flagged instead of searching forever |
| WATCHDOG_FB | 16 fb cycles | the reference side shows a toggle at f_ref/4 (50 ns a level); 16 fb cycles exceed that level at the fastest fb |

The watchdog runs on fb. When the reference stops, it clears lock within 16 fb cycles and
holds its flag until the reference side has seen it, so a restarted reference always
passes through LOST.

## Testbench

`rtl/falix_ctrl_tb.sv` closes the loop around a behavioural core: an ideal PFD with a
200 ps reset, both pumps at the case file's currents for each of their 16 codes, R_P ∥ C_P and C_I, an oscillator
whose frequency is interpolated in vint over the control window per band with its K_P,
a divider with the hold behaviour of program_ctr and a 0.5 ns load aperture, lockdet with
the corner's windows and vmon with trips 20 mV outside the window. The bench reads one case
file per corner, `tests/cases/tt.txt`, `ss.txt` and `ff.txt`. `rtl/make_cases.py` writes them
from a run of bench model (band table, gains, pump currents, filter, the model's band for
each N) and a run of bench lockdet (t_err_up_ns, t_err_dn_ns) at that corner; each file
names the commands that made it. Codes that bench model did not measure are scaled by
6 + code from the measured ones. The committed files come from bench model and bench
lockdet on the 4-bit pumps (cells of 529e93e).

You run it with `make logic`, which runs bench logic through `signoff sim`. The bench
compiles the RTL with Icarus, runs the three case files and prints each case's result. It
then runs the co-simulation below and ends with `failures = N`, the number of failed cases
plus the co-simulation's failures, each part also printed on its own (`failures_icarus`,
`failures_cosim`). A missing simulator, a compile error, a missing or garbled case file,
a co-simulation that cannot run or any line the bench cannot parse fails the bench. Bench
logic runs once, at tt, for the row `logic_bench`.

| Case | What it checks |
|---|---|
| reset_known_outputs | no unknown output in or after reset, and the reset levels |
| cold_start_n20 … n30 | lock within 20 µs and at most 8 µs, the band within 9.1 % at vpreset or the nearest one, P and S from N, C4 read back within one count of M f4/(N f_ref) with f4 band 4 at vpreset, the table's codes at C4, vint inside the window |
| lock_time_ideal_fb | reference cycles from ACQUIRE to the flag with an ideal fb |
| band_edge_r1 | targets 11 % above a band's preset and 1 % on either side of one end on the nearest band, with C4 and the codes checked as in a cold start |
| out_of_reach_high, out_of_reach_low | no band reaches N f_ref: out_of_range within 20 µs, FAIL, no lock; a later write leaves FAIL |
| fb_absent | no fb: no_fb within 20 µs, FAIL, no lock |
| write_n_every_state | N written in BIAS, each search phase (hold, settle, count and the load of the codes), ACQUIRE, LOCKED and LOST, each relocking at the new N |
| write_n_fb_phase_sweep | N written in LOCKED, in the search's count phase and in ACQUIRE, with fb's phase moved through a reference period in 8 steps |
| bad_n | 19, 31, 0 and 255 refused, N, P, S and lock kept, the flag cleared |
| band_override | band 0 at N = 30 locks or ends in FAIL; the searched band given as override locks with both codes from N and C4 read as 0, and the table's codes return when the override is cleared |
| pump_override | both pumps forced to code 0 at N = 30 lock or end in FAIL within 20 µs; clearing both overrides restores the table's codes |
| pump_override_each | the proportional pump forced to code 15 while the integral pump keeps the table's code, then the reverse, each locking; clearing both restores the table's codes |
| reference_stopped | lock falls within 2 µs of a 5 µs stop, loss is recorded and the loop relocks |
| temperature_ramp_up, _down | a 165 °C ramp in 100 µs with a 40 % drift drives vint to a trip point; lock falls within 2 µs of the trip and of the first slip, and relocks |
| runt_reference_pulse | a 1 ns runt: the loop is locked again within 20 µs |
| fb_stopped_in_lock | fb stops at N = 30 in LOCKED: SEARCH within 32 reference cycles, no retry spent, loss recorded, lock low, and a relock once fb returns |
| supply_droop_90mv | a supply droop on a loop locked at N = 30: the ring falls by 252 MHz/V × 90 mV in 10 ns (the design review's ss_cold pushing; bench osc gave 258.3 MHz/V there in the clean-clone CI run of 882d670) and vmon's high trip by 90 mV, held 20 µs, then both return in 10 ns; lock back within 8 µs of each edge, no search, the same band, no retry spent; the largest frequency excursion of the core clock printed |
| release_fb_8ns_late, _early | fb 8 ns off at release locks on the first acquisition |
| reset_in_every_state | reset in BIAS, SEARCH, ACQUIRE, LOCKED and LOST gives known reset levels and a relock |
| quiet_mid_window | ideal fb with phase_ok held failing into ACQUIRE's second window and released at its cycle 4, 12, 16, 17, 24 or 31: the flag comes 32 to 36 cycles after the release, on the first acquisition |
| tie_keeps_last_band | N = 30 with the targets halfway between bands 0 and 1, and between bands 4 and 5, at vpreset, at three positions 0.3 % apart and with fb's phase in 8 steps (48 searches): each search keeps the nearer of the last band probed and its neighbour, the last band on a tie, counts no more after its last probe, and each pair gives at least one tie |
| slipping_loop_times_out | fb held 3.5 % below N f_ref, so that vint passes vmon's trip point, and phase_ok failing once in every 29 cycles: no lock, each of the four acquisitions lasts 160 cycles, the retries reach 3 and FAIL follows within 1328 cycles of the reset's release |
| fast_after_bias | fast and boost rise on bias_en's edge, boost falls BOOST_CYCLES and fast FAST_CYCLES later, before the first count window; fast stays low through lock and rises again with bias_en after a reset in LOCKED |

Every case also fails on any unknown output, on a divider period other than the old or new
N, on a change of P or S while hold is low, on a change of a pump code while cp_en is high,
and on cp_en rising less than a reference cycle after a code change. The 40 % drift of the ramp cases is the
bench's own value, chosen above every reach so that vint must meet a trip point; it is not
a measured drift.

## Results

Bench logic on the committed case files (`signoff sim signoff/falix.toml logic --corner tt` on
commit ad6a4dc; the fast and boost row from the same bench on c44795e, whose other figures
match). The commit that added RECOVER ran the Icarus bench again at the three case files
(vvp on each, and the same bench in `signoff sim` at tt): every figure below is the same
but ss's release with fb 8 ns late (1.30 µs before, as its case now starts at another
reference phase), and the last four rows are its own:

| Figure | tt | ss | ff |
|---|---|---|---|
| Failed cases of 36 | 0 | 0 | 0 |
| Cold-start lock time, worst over N = 20 to 30 (µs) | 6.59 (N 20) | 6.74 (N 21) | 6.49 (N 21) |
| Cold-start lock time at N = 30 (µs) | 5.24 | 5.27 | 4.92 |
| Reference cycles from ACQUIRE to the flag, ideal fb | 33 | 33 | 33 |
| Reference cycles from the quiet start to the flag, quiet_mid_window | 34 | 34 | 34 |
| Ties in tie_keeps_last_band, bands 0 and 1, bands 4 and 5 (of 24 searches each) | 17, 19 | 16, 18 | 15, 20 |
| Slipping loop: acquisitions, cycles each, cycles to FAIL | 4, 160, 1160 | 4, 160, 1160 | 4, 160, 1160 |
| fast and boost high from bias_en's rise (reference cycles) | 24, 14 | 24, 14 | 24, 14 |
| Lock after a release with fb 8 ns late, early (µs from ACQUIRE) | 1.53, 1.83 | 1.60, 1.98 | 1.10, 1.63 |
| Lock low after the reference stopped (µs) | 0.64 | 0.53 | 0.75 |
| Lock low after vint met a trip point, ramp up, down (µs) | 0.075, 0.075 | 0.075, 0.075 | 0.075, 0.075 |
| Relock after the trip, ramp up, down (µs) | 4.33, 4.60 | 4.35, 5.30 | 4.68, 4.78 |
| Relock after a 1 ns runt reference pulse, through RECOVER (µs) | 3.00 | 3.00 | 3.00 |
| fb stopped in LOCKED: reference cycles to SEARCH, retries spent | 4.5, 0 | 4.5, 0 | 4.5, 0 |
| 90 mV droop: lock back after the droop's edge, after the return's (µs) | 1.45, 1.48 | 1.58, 1.60 | 1.35, 1.35 |
| 90 mV droop: largest instantaneous frequency excursion of the core clock (%) | 3.32 | 2.13 | 4.33 |

The whole bench took 9.2 CPU minutes, 3.9 of them in the co-simulation. The cold starts
gave these first counts and codes (C4: icpi, icpp), the same as before the rules of this
section changed:

| N | tt | ss | ff |
|---|---|---|---|
| 20 | 48: 0, 3 | 40: 3, 5 | 58: 0, 1 |
| 21 | 45: 1, 4 | 38: 4, 6 | 55: 0, 2 |
| 22 | 43: 2, 5 | 37: 4, 7 | 53: 0, 2 |
| 23 | 42: 2, 5 | 35: 6, 7 | 50: 0, 3 |
| 24 | 39: 3, 6 | 33: 7, 8 | 49: 0, 3 |
| 25 | 38: 4, 6 | 33: 7, 8 | 46: 1, 4 |
| 26 | 37: 4, 7 | 31: 9, 10 | 44: 1, 4 |
| 27 | 35: 6, 7 | 30: 10, 10 | 43: 2, 5 |
| 28 | 34: 6, 8 | 29: 11, 11 | 41: 2, 5 |
| 29 | 32: 8, 9 | 28: 13, 12 | 40: 3, 5 |
| 30 | 32: 8, 9 | 27: 14, 12 | 38: 4, 6 |

Every lock time is within the specification's 8 µs and the plan's 6.8 µs budget. The flag
now comes one window after the loop's last phase error rather than at the end of a fixed
window. On commit 87869c6, with fixed windows, the worst cold starts were 6.97 µs at tt and
ss and 6.17 µs at ff. The restart shortens a lock whose quiet run starts within 16 cycles of
a fixed window's end and lengthens one whose quiet run starts 17 to 31 cycles before it,
which is why ff's worst case rose by 0.32 µs while tt's and ss's fell. The cycle in which
the codes load adds 25 ns to every lock time. The lock times come from the behavioural loop
with each corner's measured gains and pump currents, and are estimates of the bench, not of
the transistor loop. Bench model's cold start, the specification's lock-time figure, gives
7.05 µs at tt at its worst with these rules (`signoff sim signoff/falix.toml model --corner
tt` on ad6a4dc), at N = 20 after four probes, and 6.675 to 7.075 µs at the five corners on
the filtered cells (618fed3).

The slipping loop's acquisitions each end on the timeout, with no count window finished in
ACQUIRE, and FAIL follows the third retry 1160 cycles after the reset's release. The tie
case at every corner ended each search on the band the rule gives, the last band probed on
every tie (band 0 after four counts, band 5 after three).

The RTL maps to sky130_fd_sc_hd with no latch: `yosys -c rtl/synth_check.tcl` on the
commit that added RECOVER gave 1352 cells and 244 flip-flops (13 036 µm² at the typical
library), against 1192 cells and 228 flip-flops (11 885 µm²) on its parent. The check is
run by hand and is not part of CI. The OpenROAD flow is not built yet.

## Co-simulation with the core

The co-simulation runs the RTL, compiled by Verilator, inside an ngspice transient with the
loop's transistor cells, from reset to lock at N = 30. `benches/cosim.tcl` builds the
shared object with `ngspice vlnggen` in the bench's run folder, writes the deck and judges
the run, and bench logic runs it after the Icarus cases. `rtl/falix_ctrl_cosim.sv` wraps
falix_ctrl in one input vector and one output vector, because vlnggen orders the ports of
the compiled model by its own rule. The wrapper ties the register write off and reads the
status register, so the state and the loss bit come out beside the core pins.

| Part | Model in the deck |
|---|---|
| bias, pfd, cp_int, cp_prop, loop_filter, lockdet, vmon | transistors, from the bench's netlist, else from build/netlist |
| controller | d_cosim, outputs 200 ps after the input change |
| clk_ref, rst_n, fb, phase_ok, vlow, vhigh into the controller | adc_bridge at vdd/2, 10 ps |
| controller outputs | dac_bridge, 100 ps edges, vdd/2 for an unknown state |
| reference | 40 MHz, 50 ps edges through 500 Ω, the same net as the PFD's and lockdet's ref |
| oscillator | f and K_P per band from the corner's case file, as bench logic models them |
| divider | N = 4P − S from the controller's pins; fb high while hold is high, 60 ps edges through 50 Ω |

The oscillator's excess phase over N f_ref is integrated on a node, so that it stays small
next to the whole phase, and fb rises where the divided phase crosses an integer. While
hold is high the phase is pulled to a fixed value, so fb leaves the hold high and falls
half a period later. vtoi and band_dac are left out with the oscillator, and the bias's
iref_vtoi and iref_dac outputs drive only their wire capacitance.

The transient starts from 0 V on every node, as at power-up, and rst_n rises 60 ns in. The
run stops 128 reference cycles after the lock flag rises, or 400 reference cycles (10 µs)
after the release without lock. A lock after 8 µs fails anyway, so a longer run would
only cost time. The co-simulation fails on any of these:

- no lock within 400 reference cycles of the release
- a lock time, from the release to the flag, above 8 µs
- a controller pin within neither 10 % of a rail at a reference fall, where every pin is sampled
- a fall of the lock flag after it rose

Verilator simulates two states, so an unknown value in the RTL reads there as 0 or 1 and
the pin check sees only the bridges. The four-state check is the Icarus case
reset_known_outputs. After the flag the bench also prints how the lock looked: fb edges and
pump pulses over the cycles after the flag, the largest fb − ref, the static error and
vint's and vprop's movement over the last 40 cycles, and phase_ok's falls.

### Results

Bench logic at tt (`signoff sim signoff/falix.toml logic --corner tt` on commit ad6a4dc; the
fast row from c44795e, which locked at the same 6.30 µs), co-simulation:

| Figure | Value |
|---|---|
| Failures | 0 |
| Lock time, reset release to the flag | 6.30 µs |
| Search: bands counted, band chosen | 4, 6, 5; band 5 |
| Pump codes loaded (icpi, icpp) | 9, 10 |
| fast, from the start of the run | 0.110 to 0.710 µs, with bias_en from 0.110 µs (boost to 0.460 µs) |
| Start of ACQUIRE, last phase_ok fall, lock flag (from the start of the run) | 3.71 µs, 5.49 µs, 6.36 µs |
| vint: lowest in ACQUIRE, at lock | 0.580 V at 4.56 µs, 0.8041 V |
| vprop − vref through the search, lowest and highest | −1.7 mV, 2.3 mV |
| Cycles judged after the flag, fb edges, up and dn pulses | 126, 126, 126 and 126 |
| Pump pulses, shortest and longest | 213 ps, 250 ps |
| fb − ref, largest after the flag, static over the last 40 cycles | 27.7 ps early, 5.9 ps late |
| vint's and vprop's peak-to-peak over the last 40 cycles | 0.23 mV, 4.6 mV |
| phase_ok falls after the flag | 0 |
| Pin samples, at an unknown level | 380, 0 |
| CPU minutes, co-simulation and whole bench | 3.91, 9.2 |

The search counted band 4 below M and ended on band 5, 4.8 % above N f_ref at vpreset,
over band 4, 1.0 % below. Band 4's count C4 was 31, read from the codes it loaded, where
the Icarus bench's cold start at N = 30 read 32. The expected count is 31.7, and which side
it falls on depends on fb's phase against the window. Band 5 counted 33, as far from M as
band 4's 31, and the tie kept band 5, the last probed. C4 = 31 gives codes 9 and 10 against
the Icarus run's 8 and 9. vint fell from vpreset 0.899 V to 0.580 V before it rose to its
lock point of 0.804 V, with phase_ok failing in every cycle from 4.56 to 5.49 µs. The
count window restarted where the quiet run began and the flag rose one window later, at
6.36 µs, with fb 26 ps early.

The restart made this lock 0.25 µs later than with fixed windows. On commit 051e468 the
same acquisition, with the same band, codes and vint, flagged at 6.11 µs from the start of
the run (6.05 µs from the reset's release), because a fixed window then ended 25 cycles
after the quiet run began. The restart bounds the wait after the loop goes quiet to one
window but takes the whole window every time.

The deck's time-step settings move the acquisition's details but not its outcome. Seven
runs at tt, with ngspice's trtol at 1 or 7 and a maximum step of 100 or 200 ps, on their own
or in bench logic, on the benches of commits 8715acd to 051e468 (one with the step changed
by hand), gave the same lock time to 20 ps, band and codes. Across them fb − ref at the
flag was 129 to 273 ps early, the static error 6.5 to 7.9 ps and vint at lock 0.8038 to
0.8041 V. ngspice lowers trtol to 1 when a deck holds XSPICE devices. The bench sets it
back to 7 (`xtrtol`), as in the decks without bridges, and uses the 200 ps step. In bench
logic the co-simulation then took 3.73 CPU minutes, against 6.81 at trtol 1 (commit
b369cb8).

With the planted fault `tests/faults/loss_in_acquire.patch` applied to a copy of commit
ad6a4dc, bench logic (`signoff sim signoff/falix.toml logic --corner tt`) printed
`failures = 94`: 31 of the 34 Icarus cases failed at each case file, and the co-simulation
did not lock within the 400 cycles and ended in LOST. Only reset_known_outputs,
lock_time_ideal_fb and tie_keeps_last_band passed, which never see a phase error in
ACQUIRE or end before it. The bench took 16.9 CPU minutes.
