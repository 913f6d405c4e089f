v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_buf: ring swing (0..vring) to full CMOS swing.
Two mirror converters (lvt nmos inputs, pmos mirror loads): each output rises on the mirrored
and falls on the direct current, so both edges are set by the same nmos current (duty near 50%).
A weak latch between the two paths' middle nodes pulls ck and ckb complementary (ck duty 47..51% over the corners).} 0 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -220 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -190 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 -160 0 0 {name=p3 lab=ck}
C {devices/opin.sym} 0 -130 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} 0 -100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -70 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MNDa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=ma}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {mirror input, lvt: switches on the 0.6..1.1 V ring swing} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPDa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 lab=ma}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=ma}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=vdd}
T {mirror diode, minimum L: fast mirror pole} 760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MNOa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=xa}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=vss}
T {output input, lvt, same as the mirror input} 1260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MPOa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l14 lab=xa}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l15 lab=ma}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l16 lab=vdd}
T {mirror output, 1:1} 1760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=MNDb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l17 lab=mb}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l20 lab=vss}
T {mirror input, lvt: switches on the 0.6..1.1 V ring swing} 2260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=MPDb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l22 lab=mb}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l23 lab=mb}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l24 lab=vdd}
T {mirror diode, minimum L: fast mirror pole} 2760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MNOb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=xb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l27 lab=inn}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
T {output input, lvt, same as the mirror input} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MPOb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 720 330 0 0 {name=l30 lab=xb}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 lab=mb}
C {devices/lab_pin.sym} 720 300 0 0 {name=l32 lab=vdd}
T {mirror output, 1:1} 760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP1a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l34 lab=ya}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 lab=xa}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdd}
T {first inverter: squares the mirror output} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MN1a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l37 lab=ya}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l39 lab=xa}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l40 lab=vss}
T {first inverter: squares the mirror output} 1760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MP2a L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l42 lab=ckb}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l43 lab=ya}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l44 lab=vdd}
T {output inverter: drives ckb (balances ck)} 2260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MN2a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l45 lab=ckb}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l47 lab=ya}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l48 lab=vss}
T {output inverter: drives ckb (balances ck)} 2760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MP1b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 220 530 0 0 {name=l50 lab=yb}
C {devices/lab_pin.sym} 180 500 0 0 {name=l51 lab=xb}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 lab=vdd}
T {first inverter: squares the mirror output} 260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MN1b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l53 lab=yb}
C {devices/lab_pin.sym} 720 530 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 680 500 0 0 {name=l55 lab=xb}
C {devices/lab_pin.sym} 720 500 0 0 {name=l56 lab=vss}
T {first inverter: squares the mirror output} 760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MP2b L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l58 lab=ck}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l59 lab=yb}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l60 lab=vdd}
T {output inverter: drives tspc_div2 and outbuf, about 15 fF} 1260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MN2b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l61 lab=ck}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l63 lab=yb}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l64 lab=vss}
T {output inverter: drives tspc_div2 and outbuf, about 15 fF} 1760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MPLa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l66 lab=yb}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l67 lab=ya}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l68 lab=vdd}
T {weak latch: ya and yb complementary, equalizes duty} 2260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=MNLa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l69 lab=yb}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l71 lab=ya}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l72 lab=vss}
T {weak latch: ya and yb complementary, equalizes duty} 2760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPLb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 220 730 0 0 {name=l74 lab=ya}
C {devices/lab_pin.sym} 180 700 0 0 {name=l75 lab=yb}
C {devices/lab_pin.sym} 220 700 0 0 {name=l76 lab=vdd}
T {weak latch, other half} 260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MNLb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l77 lab=ya}
C {devices/lab_pin.sym} 720 730 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 680 700 0 0 {name=l79 lab=yb}
C {devices/lab_pin.sym} 720 700 0 0 {name=l80 lab=vss}
T {weak latch, other half} 760 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 700 0 0 {name=Cw_ck value=2f m=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l81 lab=ck}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l82 lab=vss}
T {wire load: 2 terminals} 1260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 700 0 0 {name=Cw_ckb value=2f m=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l83 lab=ckb}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l84 lab=vss}
T {wire load: 2 terminals} 1760 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 700 0 0 {name=Cw_inn value=2f m=1}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l85 lab=inn}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l86 lab=vss}
T {wire load: 2 terminals} 2260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 700 0 0 {name=Cw_inp value=2f m=1}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l87 lab=inp}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l88 lab=vss}
T {wire load: 2 terminals} 2760 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 900 0 0 {name=Cw_ma value=4f m=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l89 lab=ma}
C {devices/lab_pin.sym} 200 930 0 0 {name=l90 lab=vss}
T {wire load: 4 terminals} 260 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 900 0 0 {name=Cw_mb value=4f m=1}
C {devices/lab_pin.sym} 700 870 0 0 {name=l91 lab=mb}
C {devices/lab_pin.sym} 700 930 0 0 {name=l92 lab=vss}
T {wire load: 4 terminals} 760 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 900 0 0 {name=Cw_xa value=4f m=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l93 lab=xa}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l94 lab=vss}
T {wire load: 4 terminals} 1260 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 900 0 0 {name=Cw_xb value=4f m=1}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l95 lab=xb}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l96 lab=vss}
T {wire load: 4 terminals} 1760 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 900 0 0 {name=Cw_ya value=8f m=1}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l97 lab=ya}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l98 lab=vss}
T {wire load: 8 terminals} 2260 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 900 0 0 {name=Cw_yb value=8f m=1}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l99 lab=yb}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l100 lab=vss}
T {wire load: 8 terminals} 2760 890 0 0 0.15 0.15 {}
