v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lockdet: phase check for the controller. The ramp node rests at vdd, held by the weak pair MPA, MPB while up and dn are both low.
While up or dn is high, MNA or MNB discharges it through RR into MCR. A ramp that falls below the trip point of MPD, MND (about vdd/2)
raises set, and MNF then pulls the ramp to vss and holds it there: the ramp, MPD, MND and MNF form the flag latch.
A pulse of up or dn longer than t_w (1.0 ns typical) therefore sets the flag, while the PFD reset pulse (both high about 0.25 ns)
and a settled error (up to 100 ps) leave the ramp above 1.3 V. Near the trip point the decision is regenerative, so a pulse just short of t_w
leaves the ramp a little above it and the weak pair restores it slowly.
The clear: clrb is low for 1.5 to 2.5 ns from ref's falling edge (MPK2, MNK2 set the width), and MPC lifts the ramp back to vdd.
Every pulse is therefore judged from a full ramp. The clear ends long before a dn pulse of interest starts (fb early by t_w or less).
phase_ok = not set, through a latch that is open while ref is high and holds while ref is low. phase_ok changes only in the high half
of ref. At ref's falling edge, where the controller samples it, it judges the up or dn pulse around the rising edge just before
(a dn pulse starts before that rising edge). The latch closes before the clear reaches set (ramp lift and one gate), so the clear
never shows at phase_ok.
t_w is set by RR and MCR with the trip point. res_high_po moves with the resistor corner and temperature, the gate capacitance of MCR
barely at all, and the trip point's share of vdd moves against RR (lockdet bench: t_w_ns at every corner).} 0 -770 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 0 -150 0 0 {name=p2 lab=up}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=dn}
C {devices/opin.sym} 0 -90 0 0 {name=p4 lab=phase_ok}
C {devices/iopin.sym} 0 -60 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -30 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA L=2.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=up}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=pmid}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {ramp recharge, series pair: weaker than MNF, so a tripped ramp stays low} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPB L=2.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=pmid}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=dn}
C {devices/lab_pin.sym} 640 30 0 0 {name=l7 lab=ramp}
C {devices/lab_pin.sym} 640 0 0 0 {name=l8 lab=vdd}
T {ramp recharge, series pair: weaker than MNF, so a tripped ramp stays low} 680 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RR W=0.35 L=19.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=ramp}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l10 lab=rlow}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 lab=vss}
T {ramp resistor, about 20 kOhm: with MCR sets t_w} 1100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MNA L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l12 lab=rlow}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l13 lab=up}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=vss}
T {ramp discharge while up is high: wide, so RR sets the slope} 1520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MNB L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l16 lab=rlow}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l17 lab=dn}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l19 lab=vss}
T {ramp discharge while dn is high: wide, so RR sets the slope} 1940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MCR L=2.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l21 lab=ramp}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l23 lab=vss}
T {ramp capacitor, about 60 fF: nfet gate, inverted down to the trip point, so it barely moves over corners} 2360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MPD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 180 220 0 0 {name=l25 lab=ramp}
C {devices/lab_pin.sym} 220 250 0 0 {name=l26 lab=set}
C {devices/lab_pin.sym} 220 220 0 0 {name=l27 lab=vdd}
T {trip point near vdd/2: its share of vdd moves against RR over the corners} 260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 0 {name=l28 lab=set}
C {devices/lab_pin.sym} 600 220 0 0 {name=l29 lab=ramp}
C {devices/lab_pin.sym} 640 250 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 640 220 0 0 {name=l31 lab=vss}
T {trip point near vdd/2: its share of vdd moves against RR over the corners} 680 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l32 lab=ramp}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l33 lab=set}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l35 lab=vss}
T {holds a tripped ramp low until the clear: stronger than the recharge pair, weaker than MPC} 1100 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 220 0 0 {name=MPC L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l37 lab=clrb}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l38 lab=ramp}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l39 lab=vdd}
T {clear: lifts the ramp past the trip point within the clear pulse} 1520 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=MPK1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l41 lab=ref}
C {devices/lab_pin.sym} 1900 250 0 0 {name=l42 lab=refb}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l43 lab=vdd}
T {ref inverted for the output latch and the clear pulse} 1940 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 220 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l44 lab=refb}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l45 lab=ref}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l47 lab=vss}
T {ref inverted for the output latch and the clear pulse} 2360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=MPK2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 180 440 0 0 {name=l49 lab=refb}
C {devices/lab_pin.sym} 220 470 0 0 {name=l50 lab=refd}
C {devices/lab_pin.sym} 220 440 0 0 {name=l51 lab=vdd}
T {clear pulse width: a slow inverter, long L} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=MNK2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=l52 lab=refd}
C {devices/lab_pin.sym} 600 440 0 0 {name=l53 lab=refb}
C {devices/lab_pin.sym} 640 470 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 640 440 0 0 {name=l55 lab=vss}
T {clear pulse width: a slow inverter, long L} 680 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=MPK3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l57 lab=refb}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l58 lab=clrb}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l59 lab=vdd}
T {clrb low from ref falling until refd falls} 1100 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 440 0 0 {name=MPK4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 410 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1440 440 0 0 {name=l61 lab=refd}
C {devices/lab_pin.sym} 1480 470 0 0 {name=l62 lab=clrb}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l63 lab=vdd}
T {clrb low from ref falling until refd falls} 1520 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 440 0 0 {name=MNK3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 410 0 0 {name=l64 lab=clrb}
C {devices/lab_pin.sym} 1860 440 0 0 {name=l65 lab=refb}
C {devices/lab_pin.sym} 1900 470 0 0 {name=l66 lab=kn}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l67 lab=vss}
T {clrb low from ref falling until refd falls} 1940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 440 0 0 {name=MNK4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 410 0 0 {name=l68 lab=kn}
C {devices/lab_pin.sym} 2280 440 0 0 {name=l69 lab=refd}
C {devices/lab_pin.sym} 2320 470 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2320 440 0 0 {name=l71 lab=vss}
T {clrb low from ref falling until refd falls} 2360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=MPL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 180 660 0 0 {name=l73 lab=set}
C {devices/lab_pin.sym} 220 690 0 0 {name=l74 lab=lp1}
C {devices/lab_pin.sym} 220 660 0 0 {name=l75 lab=vdd}
T {output latch, open while ref is high: minimum} 260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 660 0 0 {name=MPL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 0 {name=l76 lab=lp1}
C {devices/lab_pin.sym} 600 660 0 0 {name=l77 lab=refb}
C {devices/lab_pin.sym} 640 690 0 0 {name=l78 lab=held}
C {devices/lab_pin.sym} 640 660 0 0 {name=l79 lab=vdd}
T {output latch, open while ref is high: minimum} 680 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l80 lab=held}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l81 lab=ref}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l82 lab=ln1}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l83 lab=vss}
T {output latch, open while ref is high: minimum} 1100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 630 0 0 {name=l84 lab=ln1}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l85 lab=set}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l87 lab=vss}
T {output latch, open while ref is high: minimum} 1520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 660 0 0 {name=MPH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1860 660 0 0 {name=l89 lab=held}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l90 lab=heldb}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l91 lab=vdd}
T {output latch, inverting half: minimum} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 660 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l92 lab=heldb}
C {devices/lab_pin.sym} 2280 660 0 0 {name=l93 lab=held}
C {devices/lab_pin.sym} 2320 690 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2320 660 0 0 {name=l95 lab=vss}
T {output latch, inverting half: minimum} 2360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MPL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 180 880 0 0 {name=l97 lab=heldb}
C {devices/lab_pin.sym} 220 910 0 0 {name=l98 lab=lp3}
C {devices/lab_pin.sym} 220 880 0 0 {name=l99 lab=vdd}
T {output latch keeper, holds while ref is low: minimum} 260 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 880 0 0 {name=MPL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 850 0 0 {name=l100 lab=lp3}
C {devices/lab_pin.sym} 600 880 0 0 {name=l101 lab=ref}
C {devices/lab_pin.sym} 640 910 0 0 {name=l102 lab=held}
C {devices/lab_pin.sym} 640 880 0 0 {name=l103 lab=vdd}
T {output latch keeper, holds while ref is low: minimum} 680 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MNL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l104 lab=held}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l105 lab=refb}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l106 lab=ln3}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l107 lab=vss}
T {output latch keeper, holds while ref is low: minimum} 1100 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 880 0 0 {name=MNL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l108 lab=ln3}
C {devices/lab_pin.sym} 1440 880 0 0 {name=l109 lab=heldb}
C {devices/lab_pin.sym} 1480 910 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l111 lab=vss}
T {output latch keeper, holds while ref is low: minimum} 1520 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 880 0 0 {name=MPQ L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 850 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1860 880 0 0 {name=l113 lab=heldb}
C {devices/lab_pin.sym} 1900 910 0 0 {name=l114 lab=phase_ok}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l115 lab=vdd}
T {output driver: a logic input and its wire} 1940 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 880 0 0 {name=MNQ L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 850 0 0 {name=l116 lab=phase_ok}
C {devices/lab_pin.sym} 2280 880 0 0 {name=l117 lab=heldb}
C {devices/lab_pin.sym} 2320 910 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2320 880 0 0 {name=l119 lab=vss}
T {output driver: a logic input and its wire} 2360 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1300 0 0 {name=Cw_clrb value=4f m=1}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l120 lab=clrb}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l121 lab=vss}
T {wire load: 4 terminals} 220 1340 0 0 0.15 0.15 {}
C {devices/capa.sym} 620 1300 0 0 {name=Cw_dn value=2f m=1}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l122 lab=dn}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l123 lab=vss}
T {wire load: 2 terminals} 640 1340 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 1300 0 0 {name=Cw_held value=6f m=1}
C {devices/lab_pin.sym} 1040 1270 0 0 {name=l124 lab=held}
C {devices/lab_pin.sym} 1040 1330 0 0 {name=l125 lab=vss}
T {wire load: 6 terminals} 1060 1340 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 1300 0 0 {name=Cw_heldb value=6f m=1}
C {devices/lab_pin.sym} 1460 1270 0 0 {name=l126 lab=heldb}
C {devices/lab_pin.sym} 1460 1330 0 0 {name=l127 lab=vss}
T {wire load: 6 terminals} 1480 1340 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 1300 0 0 {name=Cw_kn value=2f m=1}
C {devices/lab_pin.sym} 1880 1270 0 0 {name=l128 lab=kn}
C {devices/lab_pin.sym} 1880 1330 0 0 {name=l129 lab=vss}
T {wire load: 2 terminals} 1900 1340 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 1300 0 0 {name=Cw_ln1 value=2f m=1}
C {devices/lab_pin.sym} 2300 1270 0 0 {name=l130 lab=ln1}
C {devices/lab_pin.sym} 2300 1330 0 0 {name=l131 lab=vss}
T {wire load: 2 terminals} 2320 1340 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1520 0 0 {name=Cw_ln3 value=2f m=1}
C {devices/lab_pin.sym} 200 1490 0 0 {name=l132 lab=ln3}
C {devices/lab_pin.sym} 200 1550 0 0 {name=l133 lab=vss}
T {wire load: 2 terminals} 220 1560 0 0 0.15 0.15 {}
C {devices/capa.sym} 620 1520 0 0 {name=Cw_lp1 value=2f m=1}
C {devices/lab_pin.sym} 620 1490 0 0 {name=l134 lab=lp1}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l135 lab=vss}
T {wire load: 2 terminals} 640 1560 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 1520 0 0 {name=Cw_lp3 value=2f m=1}
C {devices/lab_pin.sym} 1040 1490 0 0 {name=l136 lab=lp3}
C {devices/lab_pin.sym} 1040 1550 0 0 {name=l137 lab=vss}
T {wire load: 2 terminals} 1060 1560 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 1520 0 0 {name=Cw_phase_ok value=2f m=1}
C {devices/lab_pin.sym} 1460 1490 0 0 {name=l138 lab=phase_ok}
C {devices/lab_pin.sym} 1460 1550 0 0 {name=l139 lab=vss}
T {wire load: 2 terminals} 1480 1560 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 1520 0 0 {name=Cw_pmid value=2f m=1}
C {devices/lab_pin.sym} 1880 1490 0 0 {name=l140 lab=pmid}
C {devices/lab_pin.sym} 1880 1550 0 0 {name=l141 lab=vss}
T {wire load: 2 terminals} 1900 1560 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 1520 0 0 {name=Cw_ramp value=7f m=1}
C {devices/lab_pin.sym} 2300 1490 0 0 {name=l142 lab=ramp}
C {devices/lab_pin.sym} 2300 1550 0 0 {name=l143 lab=vss}
T {wire load: 7 terminals} 2320 1560 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1740 0 0 {name=Cw_ref value=4f m=1}
C {devices/lab_pin.sym} 200 1710 0 0 {name=l144 lab=ref}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l145 lab=vss}
T {wire load: 4 terminals} 220 1780 0 0 0.15 0.15 {}
C {devices/capa.sym} 620 1740 0 0 {name=Cw_refb value=8f m=1}
C {devices/lab_pin.sym} 620 1710 0 0 {name=l146 lab=refb}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l147 lab=vss}
T {wire load: 8 terminals} 640 1780 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 1740 0 0 {name=Cw_refd value=4f m=1}
C {devices/lab_pin.sym} 1040 1710 0 0 {name=l148 lab=refd}
C {devices/lab_pin.sym} 1040 1770 0 0 {name=l149 lab=vss}
T {wire load: 4 terminals} 1060 1780 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 1740 0 0 {name=Cw_rlow value=3f m=1}
C {devices/lab_pin.sym} 1460 1710 0 0 {name=l150 lab=rlow}
C {devices/lab_pin.sym} 1460 1770 0 0 {name=l151 lab=vss}
T {wire load: 3 terminals} 1480 1780 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 1740 0 0 {name=Cw_set value=5f m=1}
C {devices/lab_pin.sym} 1880 1710 0 0 {name=l152 lab=set}
C {devices/lab_pin.sym} 1880 1770 0 0 {name=l153 lab=vss}
T {wire load: 5 terminals} 1900 1780 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 1740 0 0 {name=Cw_up value=2f m=1}
C {devices/lab_pin.sym} 2300 1710 0 0 {name=l154 lab=up}
C {devices/lab_pin.sym} 2300 1770 0 0 {name=l155 lab=vss}
T {wire load: 2 terminals} 2320 1780 0 0 0.15 0.15 {}
