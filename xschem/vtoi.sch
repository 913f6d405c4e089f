v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtoi: current into the ring node iout (= vring), rising with vint and with vprop - vref.
Integral path: vint drives a native nmos follower (Vgs near 0 V, so s1 follows vint over 0.4..vdd-0.4 V);
res_high_po RI carries (s1 - s2)/RI into s2, the source of a common-gate nmos on vref whose drain
sinks (I0x - I_RI) from iout: the ring gets IC - I0x + I_RI, gain about 1/RI (design review R2).
Proportional path: a degenerated pair on vprop/vref with the same sign trick; its current clamps at +-I0p, reached within 0.25 V.
All currents mirror ibias (vref/R from bias): vtoi's span and band_dac's step follow the same resistor type.} 0 -590 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -250 0 0 {name=p1 lab=vint}
C {devices/ipin.sym} 0 -220 0 0 {name=p2 lab=vprop}
C {devices/ipin.sym} 0 -190 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} 0 -160 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} 0 -130 0 0 {name=p5 lab=iout}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -70 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MPB L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {bias diode, 4 units of 4/1 lvt (10 uA a unit at 40 uA ibias)} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MPC L=1 W=4 nf=1 mult=109 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 lab=iout}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=vdd}
T {IC, 109 units into iout: the ring's base current (9 units, band 0 below 800 MHz at ff_hot) plus what the sinks take} 760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MPN L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=vdd}
T {feeds the nmos diode of the tails, 4 units} 1260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNB L=1 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l16 lab=vss}
T {nmos diode, 4 units of 8/1 (wide: low Vdsat for the tails)} 1760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MNX L=1 W=8 nf=1 mult=100 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l17 lab=s2}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l19 lab=nb}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l20 lab=vss}
T {I0x tail, 100 units: above the largest I_RI so the common gate never turns off} 2260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MNS L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l21 lab=s1}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l24 lab=vss}
T {I0s, 2 units: keeps the follower on at the window's low end} 2760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 300 0 0 {name=MF L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=l26 lab=s1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l27 lab=vint}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
T {native follower, minimum L: Vgs near 0 V, so s1 tracks vint over the window; wide for a small 1/gm beside RI} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=MG L=0.15 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l29 lab=iout}
C {devices/lab_pin.sym} 720 330 0 0 {name=l30 lab=s2}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 lab=vref}
C {devices/lab_pin.sym} 720 300 0 0 {name=l32 lab=vss}
T {common gate on vref, lvt and wide: s2 (0.15..0.45 V over corners) stays above its tail's Vdsat, Vds > 0.3 V at the lowest vring} 760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RI W=2 L=7.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l33 lab=s1}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l34 lab=s2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 lab=vss}
T {RI: sets K_I, about 0.37 of f a volt at ss (res_high_po: the gain tracks band_dac's unit current over corners)} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=MP1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l37 lab=p1}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l38 lab=vprop}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l39 lab=vss}
T {vprop input, lvt 12/0.15: vprop sees 8..13 fF (tt, ss, ff), vtoi's part of C_P} 1760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=MP2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l40 lab=iout}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l41 lab=p2}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l42 lab=vref}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l43 lab=vss}
T {vref side of the proportional pair, lvt: its drain sinks (I0p - I_RP) from iout} 2260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2700 300 0 0 {name=RP W=2 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l44 lab=p1}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l45 lab=p2}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l46 lab=vss}
T {RP: with the pair's 2/gm sets K_P near 470 MHz/V at tt; I0p sets the clamp, reached by 0.25 V} 2760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNP1 L=1 W=8 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l47 lab=p1}
C {devices/lab_pin.sym} 220 530 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} 220 500 0 0 {name=l50 lab=vss}
T {I0p tail, 9 units} 260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MNP2 L=1 W=8 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l51 lab=p2}
C {devices/lab_pin.sym} 720 530 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 680 500 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 720 500 0 0 {name=l54 lab=vss}
T {I0p tail, 9 units} 760 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 500 0 0 {name=Cw_ibias value=4f m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l55 lab=ibias}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l56 lab=vss}
T {wire load: 4 terminals} 1260 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 500 0 0 {name=Cw_iout value=3f m=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l57 lab=iout}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l58 lab=vss}
T {wire load: 3 terminals} 1760 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 500 0 0 {name=Cw_nb value=7f m=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l59 lab=nb}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l60 lab=vss}
T {wire load: 7 terminals} 2260 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 500 0 0 {name=Cw_p1 value=3f m=1}
C {devices/lab_pin.sym} 2700 470 0 0 {name=l61 lab=p1}
C {devices/lab_pin.sym} 2700 530 0 0 {name=l62 lab=vss}
T {wire load: 3 terminals} 2760 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 700 0 0 {name=Cw_p2 value=3f m=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l63 lab=p2}
C {devices/lab_pin.sym} 200 730 0 0 {name=l64 lab=vss}
T {wire load: 3 terminals} 260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 700 0 0 {name=Cw_s1 value=3f m=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l65 lab=s1}
C {devices/lab_pin.sym} 700 730 0 0 {name=l66 lab=vss}
T {wire load: 3 terminals} 760 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 700 0 0 {name=Cw_s2 value=3f m=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l67 lab=s2}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l68 lab=vss}
T {wire load: 3 terminals} 1260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 700 0 0 {name=Cw_vint value=2f m=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l69 lab=vint}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l70 lab=vss}
T {wire load: 1 terminals} 1760 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 700 0 0 {name=Cw_vprop value=2f m=1}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l71 lab=vprop}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l72 lab=vss}
T {wire load: 1 terminals} 2260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 700 0 0 {name=Cw_vref value=2f m=1}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l73 lab=vref}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l74 lab=vss}
T {wire load: 2 terminals} 2760 690 0 0 0.15 0.15 {}
