# lockdet: the phase check and its window t_w

## Design

lockdet tells the controller whether the last reference cycle had a large phase
error. It watches the PFD's up and dn outputs and clears phase_ok for one reference
cycle in which either stayed high longer than t_w (1.0 ns, 0.7 to 1.4 ns over the
corners). The cell is `xschem/lockdet.sch`: 29 transistors and one res_high_po, all
static CMOS.

| Port | Direction | Use |
|---|---|---|
| ref | in | clk_ref, the same net that clocks the controller |
| up, dn | in | the pfd cell's outputs, active high |
| phase_ok | out | high when the judged cycle's pulse was shorter than t_w |
| vdd, vss | supply | |

The ramp node rests at vdd. While up or dn is high, MNA or MNB discharges it through
RR (about 20 kOhm) into MCR (about 60 fF of nfet gate). When the ramp falls below
the trip point of the inverter MPD, MND (near vdd/2), the inverter raises set and
MNF pulls the ramp to vss and holds it. The ramp is therefore the flag latch as
well as the timer. A weak series pair (MPA, MPB, long L) keeps an untripped ramp
at vdd and lets a ramp that stopped just above the trip point recover slowly, so
the decision depends on how far the ramp fell, not on a race with the recharge.

t_w is the ramp's fall time from vdd to the trip point. The resistor moves with the
resistor corner (about 15 % either way) and with temperature. The nfet gate
capacitance moves by a few percent at most, because the ramp never falls far
below the trip point before it trips, so the gate stays inverted. The trip point's
share of vdd is highest at ss (0.53) and lowest at ff (0.47), which shortens the
ramp where the resistor is high and lengthens it where it is low. At ss_cold the
share stays near 0.48 and the trip is slow in weak inversion, so ss_cold gives the
longest window. A pmos gate on a rising ramp was tried first, but it
leaves inversion near vdd/2 (its capacitance there is about half its low-voltage
value at tt and a third at ss_cold), and t_w spread from 0.94 ns (ff) to 1.60 ns
(ss). A mid-rail gate that decided while the ramp was already recharging was slow
in weak inversion at ss_cold, where t_w reached 1.45 ns.

## Timing seen by the controller

The clear pulse (clrb low for 1.5 to 2.5 ns, set by the long-L inverter MPK2, MNK2)
starts at ref's falling edge and lets MPC lift the ramp back to vdd, so every cycle
is judged from a full ramp. phase_ok is set through a latch that is open while ref
is high and holds while ref is low.

| Event | Effect |
|---|---|
| ref rises | the latch opens and phase_ok follows the flag |
| up or dn high for more than t_w | the ramp trips and phase_ok falls within a few gate delays |
| ref falls | the latch closes and the controller samples phase_ok |
| ref falls, then 1.5 to 2.5 ns | the clear lifts the ramp and releases the flag |

phase_ok therefore changes only in the high half of ref. At a falling edge it
judges the up or dn pulse around the rising edge just before it. A dn pulse (fb
early) starts before that rising edge and is caught because the clear ended long
before. The latch closes before the clear can reach set, so the clear never shows
at phase_ok.

Note these limits of the scheme:

- An up pulse still high at ref's falling edge (fb more than half a period late)
  trips the ramp again after the clear, and phase_ok then stays low one more cycle.
- A fb edge more than about 10.5 ns early starts its dn pulse during the clear,
  which delays the trip. Both cases are errors far beyond t_w.
- A pulse within a few tens of picoseconds of t_w leaves the ramp near the trip
  point, where the decision resolves slowly. In a scratch deck of lockdet alone at
  ss_cold, a pulse 30 ps short of the window left set near 0.8 V for more than
  4 ns. The output latch and inverters still give the controller a logic level,
  but either value can be read for that cycle.

## The lockdet bench

`benches/lockdet.tcl` drives the real pfd cell from 40 MHz ref and fb clocks
through inverters, loads up, upb, dn and dnb with both pumps' switch gates, and
loads phase_ok with a logic input and 5 fF. One deck of eight cycles checks
errors of 0, +100 ps, -100 ps, +2.5 ns and -2.5 ns, with clean cycles between
the large ones. Eight bisection decks then move fb late and fb early together,
one copy of the cells each, and sample phase_ok at ref's falling edge as the
controller does. t_w is the pulse width at vdd/2 halfway between the last case
that kept phase_ok high and the last that cleared it.

| Figure | Meaning |
|---|---|
| t_w_up_ns, t_w_dn_ns | the window for fb late (up) and fb early (dn) |
| t_w_ns | whichever of the two is nearer an edge of 0.7 to 1.4 ns (the lockdet_window row) |
| t_err_up_ns, t_err_dn_ns | the same windows as phase errors between the pfd's ref and fb pins, for the model and the controller's benches |
| t_w_resolution_ps | width between the last two bisection cases |
| ok_small_error | 1 when phase_ok stays high through 0 and ±100 ps errors |
| flags_large_error | 1 when phase_ok is low for ±2.5 ns and high again in the next clean cycle, held through each low half of ref |
| lockdet_power_uw | lockdet's own supply power over a cycle with coinciding edges |

A failed run or measure, a phase_ok that is not a logic level, or an unbracketed
window ends the bench non-zero. Each corner runs nine decks and takes about 30 s
of ngspice analysis and 45 s of wall time with one thread.

## Results

You get these figures from the schematic with RR 19 um long by running
`make netlist && signoff sim signoff/falix.toml lockdet --corner tt,ss,ff,ss_cold,ff_hot -j 2`.
If you change RR, MCR or the trip inverter, rerun all five corners and the
crossings below.

| Corner | t_w_up_ns | t_w_dn_ns | t_w_ns | t_err_up_ns | t_err_dn_ns | lockdet_power_uw |
|---|---|---|---|---|---|---|
| tt | 1.053 | 0.987 | 0.987 | 0.838 | 0.754 | 12.3 |
| ss | 1.089 | 1.015 | 1.089 | 0.826 | 0.737 | 11.2 |
| ff | 0.956 | 0.903 | 0.903 | 0.780 | 0.715 | 10.1 |
| ss_cold | 1.253 | 1.201 | 1.253 | 0.968 | 0.897 | 11.0 |
| ff_hot | 0.919 | 0.842 | 0.842 | 0.730 | 0.647 | 12.5 |

ok_small_error and flags_large_error are 1 at every corner. The dn window is 50
to 80 ps shorter than the up window at every corner.

### Crossings

The same bench was run by hand (`tclsh benches/lockdet.tcl` with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set, ngbehavior hsa as in signoff) on headers in
the form of signoff's, crossing the transistor corner with the opposite resistor and
capacitor corner and with the other supply end. These are not sign-off figures.

| Case | t_w_up_ns | t_w_dn_ns |
|---|---|---|
| ss transistors, R C low, 125 °C, 1.71 V | 0.825 | 0.771 |
| ss transistors, R C low, −40 °C, 1.71 V | 0.950 | 0.917 |
| ff transistors, R C high, −40 °C, 1.89 V | 1.278 | 1.196 |
| ff transistors, R C high, 125 °C, 1.89 V | 1.222 | 1.105 |
| ff, R C low, 125 °C, 1.71 V | 0.888 | 0.815 |
| ss, R C high, −40 °C, 1.89 V | 1.220 | 1.155 |

Every case stays inside 0.7 to 1.4 ns. The narrowest margin is ss transistors with
low resistors hot (0.771 ns), where the trip point's compensation and the resistor
no longer move together.
