v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_mux: Gray two-level tree of tri-state inverter pairs, data devices next to the output.
Level 1 (sel0): m0b = not(sel0 ? ph1 : ph0), m1b = not(sel0 ? ph2 : ph3).
Level 2 (sel1): pout = not(sel1 ? m1b : m0b) = sel1 ? m1 : m0.
In the swallow window both data inputs of the changing level are low (level 1) or high
(level 2): with both branches on they agree, with both off the node keeps its level, so
no transitional select state can glitch pout. The critical edge (selected phase falls):
level-1 data pmos then level-2 data nmos, wide, nmos lvt.
s0b, s1b are the last select nodes inside the mux (the window margin is taken there).} 0 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=ph0}
C {devices/ipin.sym} 0 -70 0 0 {name=p2 lab=ph1}
C {devices/ipin.sym} 0 -40 0 0 {name=p3 lab=ph2}
C {devices/ipin.sym} 0 -10 0 0 {name=p4 lab=ph3}
C {devices/ipin.sym} 0 20 0 0 {name=p5 lab=sel1}
C {devices/ipin.sym} 0 50 0 0 {name=p6 lab=sel0}
C {devices/opin.sym} 0 80 0 0 {name=p7 lab=pout}
C {devices/iopin.sym} 0 110 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 140 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=sel0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=s0b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {select inverter: drives 4 select gates} 260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=s0b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=sel0}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {select inverter: drives 4 select gates} 760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=sel1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=s1b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {select inverter: drives 2 select gates} 1260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 lab=s1b}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 lab=sel1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 lab=vss}
T {select inverter: drives 2 select gates} 1760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M5 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 lab=sel0}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 lab=b0p}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 lab=vdd}
T {level-1 ph0 branch (on for sel0 = 0): select pmos, rail side (on before the data edge)} 2260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M6 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 lab=b0p}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 lab=ph0}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 lab=m0b}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 lab=vdd}
T {level-1 ph0 branch (on for sel0 = 0): data pmos, next to the output} 2760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 lab=m0b}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=ph0}
C {devices/lab_pin.sym} 220 230 0 0 {name=l27 lab=b0n}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 lab=vss}
T {level-1 ph0 branch (on for sel0 = 0): data nmos, next to the output} 260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l29 lab=b0n}
C {devices/lab_pin.sym} 680 200 0 0 {name=l30 lab=s0b}
C {devices/lab_pin.sym} 720 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 200 0 0 {name=l32 lab=vss}
T {level-1 ph0 branch (on for sel0 = 0): select nmos, rail side} 760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M9 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l34 lab=s0b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l35 lab=b1p}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l36 lab=vdd}
T {level-1 ph1 branch (on for sel0 = 1): select pmos, rail side (on before the data edge)} 1260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M10 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l37 lab=b1p}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l38 lab=ph1}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l39 lab=m0b}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l40 lab=vdd}
T {level-1 ph1 branch (on for sel0 = 1): data pmos, next to the output} 1760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l41 lab=m0b}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l42 lab=ph1}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l43 lab=b1n}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l44 lab=vss}
T {level-1 ph1 branch (on for sel0 = 1): data nmos, next to the output} 2260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l45 lab=b1n}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l46 lab=sel0}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l48 lab=vss}
T {level-1 ph1 branch (on for sel0 = 1): select nmos, rail side} 2760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M13 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 lab=sel0}
C {devices/lab_pin.sym} 220 430 0 0 {name=l51 lab=b3p}
C {devices/lab_pin.sym} 220 400 0 0 {name=l52 lab=vdd}
T {level-1 ph3 branch (on for sel0 = 0): select pmos, rail side (on before the data edge)} 260 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=M14 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l53 lab=b3p}
C {devices/lab_pin.sym} 680 400 0 0 {name=l54 lab=ph3}
C {devices/lab_pin.sym} 720 430 0 0 {name=l55 lab=m1b}
C {devices/lab_pin.sym} 720 400 0 0 {name=l56 lab=vdd}
T {level-1 ph3 branch (on for sel0 = 0): data pmos, next to the output} 760 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l57 lab=m1b}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=ph3}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l59 lab=b3n}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l60 lab=vss}
T {level-1 ph3 branch (on for sel0 = 0): data nmos, next to the output} 1260 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 400 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l61 lab=b3n}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l62 lab=s0b}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l64 lab=vss}
T {level-1 ph3 branch (on for sel0 = 0): select nmos, rail side} 1760 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M17 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l66 lab=s0b}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l67 lab=b2p}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l68 lab=vdd}
T {level-1 ph2 branch (on for sel0 = 1): select pmos, rail side (on before the data edge)} 2260 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=M18 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l69 lab=b2p}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l70 lab=ph2}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l71 lab=m1b}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l72 lab=vdd}
T {level-1 ph2 branch (on for sel0 = 1): data pmos, next to the output} 2760 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l73 lab=m1b}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 lab=ph2}
C {devices/lab_pin.sym} 220 630 0 0 {name=l75 lab=b2n}
C {devices/lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
T {level-1 ph2 branch (on for sel0 = 1): data nmos, next to the output} 260 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l77 lab=b2n}
C {devices/lab_pin.sym} 680 600 0 0 {name=l78 lab=sel0}
C {devices/lab_pin.sym} 720 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=l80 lab=vss}
T {level-1 ph2 branch (on for sel0 = 1): select nmos, rail side} 760 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M21 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l82 lab=sel1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l83 lab=c0p}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {level-2 m0 branch (on for sel1 = 0): select pmos, rail side (on before the data edge)} 1260 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M22 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l85 lab=c0p}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l86 lab=m0b}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l87 lab=pout}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l88 lab=vdd}
T {level-2 m0 branch (on for sel1 = 0): data pmos, next to the output} 1760 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=M23 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l89 lab=pout}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l90 lab=m0b}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l91 lab=c0n}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l92 lab=vss}
T {level-2 m0 branch (on for sel1 = 0): data nmos, next to the output} 2260 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 600 0 0 {name=M24 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l93 lab=c0n}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l94 lab=s1b}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l96 lab=vss}
T {level-2 m0 branch (on for sel1 = 0): select nmos, rail side} 2760 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M25 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l98 lab=s1b}
C {devices/lab_pin.sym} 220 830 0 0 {name=l99 lab=c1p}
C {devices/lab_pin.sym} 220 800 0 0 {name=l100 lab=vdd}
T {level-2 m1 branch (on for sel1 = 1): select pmos, rail side (on before the data edge)} 260 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=M26 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l101 lab=c1p}
C {devices/lab_pin.sym} 680 800 0 0 {name=l102 lab=m1b}
C {devices/lab_pin.sym} 720 830 0 0 {name=l103 lab=pout}
C {devices/lab_pin.sym} 720 800 0 0 {name=l104 lab=vdd}
T {level-2 m1 branch (on for sel1 = 1): data pmos, next to the output} 760 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=M27 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l105 lab=pout}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l106 lab=m1b}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l107 lab=c1n}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l108 lab=vss}
T {level-2 m1 branch (on for sel1 = 1): data nmos, next to the output} 1260 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 800 0 0 {name=M28 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l109 lab=c1n}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l110 lab=sel1}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l112 lab=vss}
T {level-2 m1 branch (on for sel1 = 1): select nmos, rail side} 1760 790 0 0 0.15 0.15 {}
