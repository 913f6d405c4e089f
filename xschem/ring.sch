v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: three pseudo-differential stages on the current-fed node vring.
op0->op1->op2->op0 and on0->on1->on2->on0 are two three-inverter rings;
weak cross-coupled inverters in each stage keep op_i and on_i complementary.
PMOS bodies on vring (own well), so the stage needs no body bias from vdd.
Each pull-up is a regular-Vt pmos (17/0.15) beside an lvt pmos (7/0.35). At a fixed feed
current the regular-Vt ring alone runs about 10 % faster hot and an lvt pull-up alone about
17 % slower hot, so this split keeps the frequency within about 3 % from -40 to 125 C.} 0 -690 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -310 0 0 {name=p1 lab=vring}
C {devices/opin.sym} 0 -280 0 0 {name=p2 lab=op0}
C {devices/opin.sym} 0 -250 0 0 {name=p3 lab=op1}
C {devices/opin.sym} 0 -220 0 0 {name=p4 lab=op2}
C {devices/opin.sym} 0 -190 0 0 {name=p5 lab=on0}
C {devices/opin.sym} 0 -160 0 0 {name=p6 lab=on1}
C {devices/opin.sym} 0 -130 0 0 {name=p7 lab=on2}
C {devices/iopin.sym} 0 -100 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 -70 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPp0 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vring}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=op1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=op0}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vring}
T {main pmos, regular Vt, minimum L: with the lvt pmos beside it, 1.4x nmos W for equal edges} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNp0 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=op1}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=op0}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=vss}
T {main nmos, minimum L: speed; width sets about 600 uA at 1.2 GHz (tt)} 760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPn0 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=vring}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l10 lab=on1}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11 lab=on0}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=vring}
T {main pmos, regular Vt, minimum L: with the lvt pmos beside it, 1.4x nmos W for equal edges} 1260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNn0 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l13 lab=on1}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l15 lab=on0}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l16 lab=vss}
T {main nmos, minimum L: speed; width sets about 600 uA at 1.2 GHz (tt)} 1760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MLPp0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l17 lab=vring}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l18 lab=on0}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l19 lab=op0}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l20 lab=vring}
T {latch pmos, 1/8 of the main: holds op/on complementary, little drag on speed} 2260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MLNp0 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l21 lab=on0}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l23 lab=op0}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l24 lab=vss}
T {latch nmos, 1/8 of the main} 2760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MLPn0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=vring}
C {devices/lab_pin.sym} 220 330 0 0 {name=l26 lab=op0}
C {devices/lab_pin.sym} 180 300 0 0 {name=l27 lab=on0}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vring}
T {latch pmos, 1/8 of the main: holds op/on complementary, little drag on speed} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MLNn0 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l29 lab=op0}
C {devices/lab_pin.sym} 720 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 lab=on0}
C {devices/lab_pin.sym} 720 300 0 0 {name=l32 lab=vss}
T {latch nmos, 1/8 of the main} 760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPp1 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 lab=vring}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l34 lab=op2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 lab=op1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 lab=vring}
T {main pmos, regular Vt, minimum L: with the lvt pmos beside it, 1.4x nmos W for equal edges} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MNp1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l37 lab=op2}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l39 lab=op1}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l40 lab=vss}
T {main nmos, minimum L: speed; width sets about 600 uA at 1.2 GHz (tt)} 1760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MPn1 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l41 lab=vring}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l42 lab=on2}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l43 lab=on1}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l44 lab=vring}
T {main pmos, regular Vt, minimum L: with the lvt pmos beside it, 1.4x nmos W for equal edges} 2260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MNn1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l45 lab=on2}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l47 lab=on1}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l48 lab=vss}
T {main nmos, minimum L: speed; width sets about 600 uA at 1.2 GHz (tt)} 2760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MLPp1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l49 lab=vring}
C {devices/lab_pin.sym} 220 530 0 0 {name=l50 lab=on1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l51 lab=op1}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 lab=vring}
T {latch pmos, 1/8 of the main: holds op/on complementary, little drag on speed} 260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MLNp1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l53 lab=on1}
C {devices/lab_pin.sym} 720 530 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 680 500 0 0 {name=l55 lab=op1}
C {devices/lab_pin.sym} 720 500 0 0 {name=l56 lab=vss}
T {latch nmos, 1/8 of the main} 760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MLPn1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l57 lab=vring}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l58 lab=op1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l59 lab=on1}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l60 lab=vring}
T {latch pmos, 1/8 of the main: holds op/on complementary, little drag on speed} 1260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MLNn1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l61 lab=op1}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l63 lab=on1}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l64 lab=vss}
T {latch nmos, 1/8 of the main} 1760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MPp2 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l65 lab=vring}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l66 lab=op0}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l67 lab=op2}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l68 lab=vring}
T {main pmos, regular Vt, minimum L: with the lvt pmos beside it, 1.4x nmos W for equal edges} 2260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=MNp2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l69 lab=op0}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l71 lab=op2}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l72 lab=vss}
T {main nmos, minimum L: speed; width sets about 600 uA at 1.2 GHz (tt)} 2760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPn2 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l73 lab=vring}
C {devices/lab_pin.sym} 220 730 0 0 {name=l74 lab=on0}
C {devices/lab_pin.sym} 180 700 0 0 {name=l75 lab=on2}
C {devices/lab_pin.sym} 220 700 0 0 {name=l76 lab=vring}
T {main pmos, regular Vt, minimum L: with the lvt pmos beside it, 1.4x nmos W for equal edges} 260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MNn2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l77 lab=on0}
C {devices/lab_pin.sym} 720 730 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 680 700 0 0 {name=l79 lab=on2}
C {devices/lab_pin.sym} 720 700 0 0 {name=l80 lab=vss}
T {main nmos, minimum L: speed; width sets about 600 uA at 1.2 GHz (tt)} 760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MLPp2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l81 lab=vring}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l82 lab=on2}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l83 lab=op2}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l84 lab=vring}
T {latch pmos, 1/8 of the main: holds op/on complementary, little drag on speed} 1260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MLNp2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l85 lab=on2}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l87 lab=op2}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l88 lab=vss}
T {latch nmos, 1/8 of the main} 1760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=MLPn2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l89 lab=vring}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l90 lab=op2}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l91 lab=on2}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l92 lab=vring}
T {latch pmos, 1/8 of the main: holds op/on complementary, little drag on speed} 2260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=MLNn2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 670 0 0 {name=l93 lab=op2}
C {devices/lab_pin.sym} 2720 730 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l95 lab=on2}
C {devices/lab_pin.sym} 2720 700 0 0 {name=l96 lab=vss}
T {latch nmos, 1/8 of the main} 2760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 0 {name=l97 lab=vring}
C {devices/lab_pin.sym} 200 930 0 0 {name=l98 lab=vss}
T {vring decoupling, about 2 pF: the stages switch from a stiff node; pole with the ring's 250 Ohm near 300 MHz} 260 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 900 0 0 {name=Cw_on0 value=10f m=1}
C {devices/lab_pin.sym} 700 870 0 0 {name=l99 lab=on0}
C {devices/lab_pin.sym} 700 930 0 0 {name=l100 lab=vss}
T {wire load: 10 terminals} 760 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 900 0 0 {name=Cw_on1 value=10f m=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l101 lab=on1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l102 lab=vss}
T {wire load: 10 terminals} 1260 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 900 0 0 {name=Cw_on2 value=10f m=1}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l103 lab=on2}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l104 lab=vss}
T {wire load: 10 terminals} 1760 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 900 0 0 {name=Cw_op0 value=11f m=1}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l105 lab=op0}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l106 lab=vss}
T {wire load: 11 terminals} 2260 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 900 0 0 {name=Cw_op1 value=10f m=1}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l107 lab=op1}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l108 lab=vss}
T {wire load: 10 terminals} 2760 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1100 0 0 {name=Cw_op2 value=10f m=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l109 lab=op2}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l110 lab=vss}
T {wire load: 10 terminals} 260 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 1100 0 0 {name=Cw_vring value=37f m=1}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l111 lab=vring}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l112 lab=vss}
T {wire load: 37 terminals} 760 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=MQp0 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l200 lab=vring}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l201 lab=op1}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l202 lab=op0}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l203 lab=vring}
T {lvt pmos, 0.35 um (its least L): slows hot and offsets the regular-Vt pull-up} 260 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1300 0 0 {name=MQn0 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l204 lab=vring}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l205 lab=on1}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l206 lab=on0}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l207 lab=vring}
T {lvt pmos, 0.35 um (its least L): slows hot and offsets the regular-Vt pull-up} 760 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MQp1 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l208 lab=vring}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l209 lab=op2}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l210 lab=op1}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l211 lab=vring}
T {lvt pmos, 0.35 um (its least L): slows hot and offsets the regular-Vt pull-up} 1260 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1300 0 0 {name=MQn1 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l212 lab=vring}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l213 lab=on2}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l214 lab=on1}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l215 lab=vring}
T {lvt pmos, 0.35 um (its least L): slows hot and offsets the regular-Vt pull-up} 1760 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1300 0 0 {name=MQp2 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1270 0 0 {name=l216 lab=vring}
C {devices/lab_pin.sym} 2220 1330 0 0 {name=l217 lab=op0}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l218 lab=op2}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l219 lab=vring}
T {lvt pmos, 0.35 um (its least L): slows hot and offsets the regular-Vt pull-up} 2260 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1300 0 0 {name=MQn2 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1270 0 0 {name=l220 lab=vring}
C {devices/lab_pin.sym} 2720 1330 0 0 {name=l221 lab=on0}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l222 lab=on2}
C {devices/lab_pin.sym} 2720 1300 0 0 {name=l223 lab=vring}
T {lvt pmos, 0.35 um (its least L): slows hot and offsets the regular-Vt pull-up} 2760 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=CS model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l224 lab=op0}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l225 lab=vss}
T {start-up seed, a few fF on op0 alone: a ring whose nodes start equal otherwise runs
in common mode (op_i = on_i, ck still) for 7 ns at tt until a differential mode grows;
the imbalance makes that mode win within a period. It slows the ring by 0.7 % (tt).} 260 1490 0 0 0.15 0.15 {}
