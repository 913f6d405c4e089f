v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_div2: master-slave pair of complementary latches on ck2 in a twisted loop.
Master (ph0 = I, ph2 = Ib) is transparent while ck2 is high, slave (ph1 = Q, ph3 = Qb) while it is low.
Each latch: a cross-coupled inverter pair overpowered by two nmos stacks (clock, data), so
its two nodes are always complementary; both nodes rise through the same kind of device.
ckm (two inverters) and cks (a pass gate and an inverter) come from ck2 at equal depth.
Each phase leaves through two inverters: the latch nodes stay light, the mux sees sharp edges.} 0 -320 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=ck2}
C {devices/opin.sym} 0 -70 0 0 {name=p2 lab=ph0}
C {devices/opin.sym} 0 -40 0 0 {name=p3 lab=ph1}
C {devices/opin.sym} 0 -10 0 0 {name=p4 lab=ph2}
C {devices/opin.sym} 0 20 0 0 {name=p5 lab=ph3}
C {devices/iopin.sym} 0 50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ck2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=cka}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {master clock path, first inverter: 1.6 um (from 1.28 on the schematic's wire estimates) brings the master's clock level with the slave's pass gate on the drawn wiring, phase spacings within 10 ps of T at ss_cold, tt and ff} 260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=cka}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=ck2}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {master clock path, first inverter nmos, half the pmos} 760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=cka}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=ckm}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {master clock driver: 4 stack gates} 1260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 lab=ckm}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 lab=cka}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 lab=vss}
T {master clock driver: 4 stack gates} 1760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 lab=ck2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 lab=ckt}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 lab=vss}
T {always-on pass gate: matches the first inverter delay of the master path; 0.84 um put the four phase spacings within 6 ps of T on the schematic's wire estimates (tt, 1.2 GHz)} 2260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 lab=ckt}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 lab=ck2}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 lab=vdd}
T {always-on pass gate pmos, same role} 2760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=ckt}
C {devices/lab_pin.sym} 220 230 0 0 {name=l27 lab=cks}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
T {slave clock driver: 4 stack gates} 260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l29 lab=cks}
C {devices/lab_pin.sym} 680 200 0 0 {name=l30 lab=ckt}
C {devices/lab_pin.sym} 720 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 200 0 0 {name=l32 lab=vss}
T {slave clock driver: 4 stack gates} 760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M9 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l33 lab=lib}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l34 lab=ckm}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l35 lab=msa}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l36 lab=vss}
T {clocked stack nmos, lvt: overpowers the cross-coupled pmos} 1260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 200 0 0 {name=M10 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l37 lab=msa}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l38 lab=lqb}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l40 lab=vss}
T {data stack nmos, lvt, same width} 1760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=M11 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l41 lab=li}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l42 lab=ckm}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l43 lab=msb}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l44 lab=vss}
T {clocked stack nmos, lvt, mirror of the other side} 2260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=M12 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l45 lab=msb}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l46 lab=lq}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l48 lab=vss}
T {data stack nmos, lvt, mirror} 2760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 lab=lib}
C {devices/lab_pin.sym} 220 430 0 0 {name=l51 lab=li}
C {devices/lab_pin.sym} 220 400 0 0 {name=l52 lab=vdd}
T {cross-coupled pmos: makes the rising edge, weaker than the stack} 260 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l53 lab=li}
C {devices/lab_pin.sym} 680 400 0 0 {name=l54 lab=lib}
C {devices/lab_pin.sym} 720 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 400 0 0 {name=l56 lab=vss}
T {cross-coupled nmos, minimum: holds the low side, lets go early} 760 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=li}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l59 lab=lib}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l60 lab=vdd}
T {cross-coupled pmos, mirror} 1260 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l61 lab=lib}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l62 lab=li}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l64 lab=vss}
T {cross-coupled nmos, mirror} 1760 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 400 0 0 {name=M17 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l65 lab=lqb}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l66 lab=cks}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l67 lab=ssa}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l68 lab=vss}
T {clocked stack nmos, lvt: overpowers the cross-coupled pmos} 2260 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=M18 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l69 lab=ssa}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l70 lab=li}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l72 lab=vss}
T {data stack nmos, lvt, same width} 2760 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M19 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l73 lab=lq}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 lab=cks}
C {devices/lab_pin.sym} 220 630 0 0 {name=l75 lab=ssb}
C {devices/lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
T {clocked stack nmos, lvt, mirror of the other side} 260 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M20 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l77 lab=ssb}
C {devices/lab_pin.sym} 680 600 0 0 {name=l78 lab=lib}
C {devices/lab_pin.sym} 720 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=l80 lab=vss}
T {data stack nmos, lvt, mirror} 760 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l82 lab=lqb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l83 lab=lq}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {cross-coupled pmos: makes the rising edge, weaker than the stack} 1260 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l85 lab=lq}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l86 lab=lqb}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l88 lab=vss}
T {cross-coupled nmos, minimum: holds the low side, lets go early} 1760 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l90 lab=lq}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l91 lab=lqb}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l92 lab=vdd}
T {cross-coupled pmos, mirror} 2260 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l93 lab=lqb}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l94 lab=lq}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l96 lab=vss}
T {cross-coupled nmos, mirror} 2760 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M25 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l98 lab=li}
C {devices/lab_pin.sym} 220 830 0 0 {name=l99 lab=lix}
C {devices/lab_pin.sym} 220 800 0 0 {name=l100 lab=vdd}
T {phase buffer, first stage: light load on the latch node; strong nmos speeds the late (rising) latch edge} 260 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M26 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l101 lab=lix}
C {devices/lab_pin.sym} 680 800 0 0 {name=l102 lab=li}
C {devices/lab_pin.sym} 720 830 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 720 800 0 0 {name=l104 lab=vss}
T {phase buffer, first stage: light load on the latch node; strong nmos speeds the late (rising) latch edge} 760 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M27 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l106 lab=lix}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l107 lab=ph0}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l108 lab=vdd}
T {phase buffer, second stage: strong pmos, weaker nmos, sets the phase high time near 2T} 1260 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l109 lab=ph0}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l110 lab=lix}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l112 lab=vss}
T {phase buffer, second stage: strong pmos, weaker nmos, sets the phase high time near 2T} 1760 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=M29 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l114 lab=lq}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l115 lab=lqx}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l116 lab=vdd}
T {phase buffer, first stage: light load on the latch node; strong nmos speeds the late (rising) latch edge} 2260 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=M30 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 0 {name=l117 lab=lqx}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l118 lab=lq}
C {devices/lab_pin.sym} 2720 830 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2720 800 0 0 {name=l120 lab=vss}
T {phase buffer, first stage: light load on the latch node; strong nmos speeds the late (rising) latch edge} 2760 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M31 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l122 lab=lqx}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l123 lab=ph1}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l124 lab=vdd}
T {phase buffer, second stage: strong pmos, weaker nmos, sets the phase high time near 2T} 260 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l125 lab=ph1}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l126 lab=lqx}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l128 lab=vss}
T {phase buffer, second stage: strong pmos, weaker nmos, sets the phase high time near 2T} 760 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M33 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l130 lab=lib}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l131 lab=libx}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l132 lab=vdd}
T {phase buffer, first stage: light load on the latch node; strong nmos speeds the late (rising) latch edge} 1260 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=M34 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l133 lab=libx}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l134 lab=lib}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l136 lab=vss}
T {phase buffer, first stage: light load on the latch node; strong nmos speeds the late (rising) latch edge} 1760 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=M35 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l138 lab=libx}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l139 lab=ph2}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l140 lab=vdd}
T {phase buffer, second stage: strong pmos, weaker nmos, sets the phase high time near 2T} 2260 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 0 0 {name=l141 lab=ph2}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l142 lab=libx}
C {devices/lab_pin.sym} 2720 1030 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l144 lab=vss}
T {phase buffer, second stage: strong pmos, weaker nmos, sets the phase high time near 2T} 2760 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M37 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l146 lab=lqb}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l147 lab=lqbx}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l148 lab=vdd}
T {phase buffer, first stage: light load on the latch node; strong nmos speeds the late (rising) latch edge} 260 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=M38 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l149 lab=lqbx}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l150 lab=lqb}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l152 lab=vss}
T {phase buffer, first stage: light load on the latch node; strong nmos speeds the late (rising) latch edge} 760 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M39 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l154 lab=lqbx}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l155 lab=ph3}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l156 lab=vdd}
T {phase buffer, second stage: strong pmos, weaker nmos, sets the phase high time near 2T} 1260 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l157 lab=ph3}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l158 lab=lqbx}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l160 lab=vss}
T {phase buffer, second stage: strong pmos, weaker nmos, sets the phase high time near 2T} 1760 1190 0 0 0.15 0.15 {}
