v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtoi: current into the ring node iout (= vring), rising with vint and with vprop - vref.
Integral path: vint drives a native nmos follower (Vgs near 0 V, so s1 follows vint over 0.4..vdd-0.4 V);
res_high_po RI carries (s1 - s2)/RI into s2, the source of a common-gate nmos on vrf whose drain
sinks (I0x - I_RI) from iout: the ring gets IC - I0x + I_RI, gain about 1/RI (design review R2).
Proportional path: a degenerated pair on vprop/vref with the same sign trick; its current clamps at +-I0p, reached within 0.25 V.
All currents mirror ibias (vref/R from bias): vtoi's span and band_dac's step follow the same resistor type.
The mirror gates pbf and nbf and the common gate's vrf sit behind res_high_po / MOS capacitor filters with corners
below 20 kHz, which keep bias's noise out of the ring. fast high closes a switch across each filter resistor,
so the gates settle within the bias wait. The proportional pair's vref gate is not filtered: vprop - vref keeps vref itself.
A filtered gate holds whatever a moving drain kicks into it for tens of us, inside the loop's time, so only I0x's tail,
whose drain s2 the wide common gate holds nearly still, sits on nbf; the small tails under s1, p1 and p2, whose drains
follow vint and vprop, sit on the diode nb (note on the held oscillator gain).} 0 -590 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -250 0 0 {name=p1 lab=vint}
C {devices/ipin.sym} 0 -220 0 0 {name=p2 lab=vprop}
C {devices/ipin.sym} 0 -190 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} 0 -160 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} 0 -40 0 0 {name=p8 lab=fast}
C {devices/ipin.sym} 0 -25 0 0 {name=p9 lab=boost}
C {devices/opin.sym} 0 -130 0 0 {name=p5 lab=iout}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -70 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MPB L=2 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {bias diode, 4 units of 8/2 lvt (10 uA a unit at 40 uA ibias); L = 2 for the mirrors' flicker, which the filter cannot remove} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MPC L=2 W=8 nf=1 mult=109 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 lab=iout}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=pbf}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=vdd}
T {IC, 109 units into iout: the ring's base current (9 units, band 0 below 800 MHz at ff_hot) plus what the sinks take} 760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MPN L=2 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11 lab=pbf}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=vdd}
T {feeds the nmos diode of the tails, 8 units: 80 uA slews the nbf filter within the bias wait} 1260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNB L=2 W=16 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l16 lab=vss}
T {nmos diode, 8 units of 16/2 (wide: low Vdsat for the tails; long for flicker)} 1760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MNX L=2 W=16 nf=1 mult=96 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l17 lab=s2}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l19 lab=nbf}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l20 lab=vss}
T {I0x tail, 96 units: above the largest I_RI so the common gate never turns off; with MG at 320 um, band 4 at vpreset lies at 1.21 GHz at tt} 2260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MNS L=2 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l21 lab=s1}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l24 lab=vss}
T {I0s, 2 units: keeps the follower on at the window's low end; gate on the diode nb, since s1 follows vint and a filtered gate would hold the kick of its drain} 2760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 300 0 0 {name=MF L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=l26 lab=s1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l27 lab=vint}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
T {native follower, minimum L: Vgs near 0 V, so s1 tracks vint over the window; wide for a small 1/gm beside RI} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=MG L=0.15 W=320 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l29 lab=iout}
C {devices/lab_pin.sym} 720 330 0 0 {name=l30 lab=s2}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 lab=vrf}
C {devices/lab_pin.sym} 720 300 0 0 {name=l32 lab=vss}
T {common gate on vrf, lvt, 320 um: gm high enough that s2 moves about 3 mV for 0.1 V of vint, so MNX's Cgd kicks nbf little (note on the held oscillator gain); s2 (0.2..0.45 V over corners) stays above its tail's Vdsat} 760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RI W=2 L=6.8 model=res_high_po spiceprefix=X mult=1}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNP1 L=2 W=16 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l47 lab=p1}
C {devices/lab_pin.sym} 220 530 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} 220 500 0 0 {name=l50 lab=vss}
T {I0p tail, 9 units; gate on the diode nb, not the filtered nbf: p1 follows vprop, and a filtered gate would hold the kick of its Cgd and move I0x with it} 260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MNP2 L=2 W=16 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l51 lab=p2}
C {devices/lab_pin.sym} 720 530 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 680 500 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 720 500 0 0 {name=l54 lab=vss}
T {I0p tail, 9 units; gate on nb, as MNP1} 760 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 500 0 0 {name=Cw_ibias value=5f m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l55 lab=ibias}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l56 lab=vss}
T {wire load: 5 terminals} 1260 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 500 0 0 {name=Cw_iout value=3f m=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l57 lab=iout}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l58 lab=vss}
T {wire load: 3 terminals} 1760 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 500 0 0 {name=Cw_nb value=8f m=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l59 lab=nb}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l60 lab=vss}
T {wire load: 8 terminals} 2260 490 0 0 0.15 0.15 {}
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
C {devices/capa.sym} 2700 700 0 0 {name=Cw_vref value=3f m=1}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l73 lab=vref}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l74 lab=vss}
T {wire load: 3 terminals} 2760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 220 930 0 0 {name=l76 lab=fastb}
C {devices/lab_pin.sym} 180 900 0 0 {name=l77 lab=fast}
C {devices/lab_pin.sym} 220 900 0 0 {name=l78 lab=vdd}
T {fast inverter} 260 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 0 {name=l79 lab=fastb}
C {devices/lab_pin.sym} 720 930 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 680 900 0 0 {name=l81 lab=fast}
C {devices/lab_pin.sym} 720 900 0 0 {name=l82 lab=vss}
T {fast inverter} 760 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RFP W=0.35 L=2500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l83 lab=ibias}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l84 lab=pbf}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l85 lab=vss}
T {pmos gate filter, about 2.3 MOhm: corner near 5 kHz with CFP and the mirror gates} 1260 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 900 0 0 {name=CFP L=8 W=10 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l88 lab=pbf}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l89 lab=vdd}
T {MOS capacitor, about 5 pF to vdd beside MPC's own 3 pF, so supply noise moves gate and source alike} 1760 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 900 0 0 {name=SFP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l90 lab=pbf}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l91 lab=ibias}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l92 lab=fastb}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l93 lab=vdd}
T {filter bypass, closed while fast is high; lvt, since body effect turns a regular pmos off at ss_cold; 8 um, so pbf follows ibias within the fast time after boost ends} 2260 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 900 0 0 {name=SFPN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l94 lab=ibias}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l95 lab=pbf}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l96 lab=fast}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l97 lab=vss}
T {filter bypass, nmos half} 2760 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1100 0 0 {name=RFN W=0.35 L=2500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l98 lab=nb}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l99 lab=nbf}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l100 lab=vss}
T {nmos gate filter, about 2.3 MOhm} 260 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1100 0 0 {name=CFN L=8 W=10 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l103 lab=nbf}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l104 lab=vss}
T {MOS capacitor, 40 units (about 24 pF) to vss beside MNX's gate: holds nbf against the kick of s2 through MNX's Cgd} 760 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1100 0 0 {name=SFN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l105 lab=nb}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l106 lab=nbf}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l107 lab=fast}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l108 lab=vss}
T {filter bypass, closed while fast is high; lvt for drive at ss_cold; 8 um like the pmos filter's} 1260 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1100 0 0 {name=RFV W=0.35 L=2500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l109 lab=vref}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l110 lab=vrf}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l111 lab=vss}
T {vref filter into the common gate only: vprop - vref must keep vref itself} 1760 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1100 0 0 {name=CFV L=8 W=10 nf=1 mult=19 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 2220 1130 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l114 lab=vrf}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l115 lab=vss}
T {MOS capacitor, about 10 pF to vss} 2260 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1100 0 0 {name=SFV L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1070 0 0 {name=l116 lab=vref}
C {devices/lab_pin.sym} 2720 1130 0 0 {name=l117 lab=vrf}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l118 lab=fast}
C {devices/lab_pin.sym} 2720 1100 0 0 {name=l119 lab=vss}
T {filter bypass, closed while fast is high} 2760 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=SFVP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l120 lab=vrf}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l121 lab=vref}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l122 lab=fastb}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l123 lab=vdd}
T {filter bypass, pmos half: vrf sits mid-rail, where one device alone is weak at ss_cold} 260 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 1300 0 0 {name=Cw_pbf value=6f m=1}
C {devices/lab_pin.sym} 700 1270 0 0 {name=l124 lab=pbf}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l125 lab=vss}
T {wire load: 6 terminals} 760 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1300 0 0 {name=Cw_nbf value=5f m=1}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l126 lab=nbf}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l127 lab=vss}
T {wire load: 5 terminals} 1260 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 1300 0 0 {name=Cw_vrf value=5f m=1}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l128 lab=vrf}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l129 lab=vss}
T {wire load: 5 terminals} 1760 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 1300 0 0 {name=Cw_fast value=5f m=1}
C {devices/lab_pin.sym} 2200 1270 0 0 {name=l130 lab=fast}
C {devices/lab_pin.sym} 2200 1330 0 0 {name=l131 lab=vss}
T {wire load: 5 terminals} 2260 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 1300 0 0 {name=Cw_fastb value=4f m=1}
C {devices/lab_pin.sym} 2700 1270 0 0 {name=l132 lab=fastb}
C {devices/lab_pin.sym} 2700 1330 0 0 {name=l133 lab=vss}
T {wire load: 4 terminals} 2760 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MPBF L=2 W=8 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l135 lab=xbf}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l136 lab=ibias}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l137 lab=vdd}
T {fast diode bank, 12 units beside MPB: bias sinks 160 uA while fast is high, so ibias keeps its level and the filtered gates slew 4 times faster} 260 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1500 0 0 {name=SPBF L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l138 lab=xbf}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l139 lab=ibias}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l140 lab=boostb}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l141 lab=vdd}
T {bank switch in the drain, so its drop leaves the level alone; lvt for drive at ss_cold} 760 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MPNF L=2 W=8 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l143 lab=xnf}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l144 lab=ibias}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l145 lab=vdd}
T {fast feed of the nmos diode, 24 units: 320 uA into nb while fast is high, for the tails' 27 pF of gate; gate on ibias, not pbf, since its channel charge would kick the filtered gate when its drain is released} 1260 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1500 0 0 {name=SNNF L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l146 lab=xnf}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l147 lab=nb}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l148 lab=boost}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l149 lab=vss}
T {feed switch, nmos: nb sits near 0.6 V, where a pmos switch is off} 1760 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=MNBF L=2 W=16 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l150 lab=ynf}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l152 lab=nb}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l153 lab=vss}
T {fast diode bank beside MNB, 24 units: the same density, so nb keeps its level} 2260 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1500 0 0 {name=SNBF L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l154 lab=nb}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l155 lab=ynf}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l156 lab=boost}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l157 lab=vss}
T {bank switch in the drain} 2760 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1700 0 0 {name=Cw_xbf value=2f m=1}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l158 lab=xbf}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l159 lab=vss}
T {wire load: 2 terminals} 260 1690 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 1700 0 0 {name=Cw_xnf value=2f m=1}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l160 lab=xnf}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l161 lab=vss}
T {wire load: 2 terminals} 760 1690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1700 0 0 {name=Cw_ynf value=2f m=1}
C {devices/lab_pin.sym} 1200 1670 0 0 {name=l162 lab=ynf}
C {devices/lab_pin.sym} 1200 1730 0 0 {name=l163 lab=vss}
T {wire load: 2 terminals} 1260 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=MIP3 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l173 lab=boostb}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l174 lab=boost}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l175 lab=vdd}
T {boost inverter} 1260 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1900 0 0 {name=MIN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1870 0 0 {name=l176 lab=boostb}
C {devices/lab_pin.sym} 1720 1930 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1680 1900 0 0 {name=l178 lab=boost}
C {devices/lab_pin.sym} 1720 1900 0 0 {name=l179 lab=vss}
T {boost inverter} 1760 1890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 1900 0 0 {name=Cw_boostb value=3f m=1}
C {devices/lab_pin.sym} 2700 1870 0 0 {name=l182 lab=boostb}
C {devices/lab_pin.sym} 2700 1930 0 0 {name=l183 lab=vss}
T {wire load: 3 terminals} 2760 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1900 0 0 {name=CVN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1870 0 0 {name=l184 lab=nbf}
C {devices/lab_pin.sym} 200 1930 0 0 {name=l185 lab=vdd}
T {supply coupling into nbf, about 70 fF: a rise of vdd raises I0x above the filter's corner and takes back part of what MPC's and band_dac's output conductance add to the ring; sized so that the supply pushing lies within 10 % of its figure when the small tails sat on nbf and their kicks cancelled as much (note on the held oscillator gain)} 260 1890 0 0 0.15 0.15 {}
