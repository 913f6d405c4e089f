v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vmon: vlow=1 when vint < 2vdd/9 (0.40 V at 1.8 V), vhigh=1 when vint > 7vdd/9 (vdd - 0.40 V).
Thresholds from a matched res_high_po string (ratio, so they sit symmetric about vpreset = vdd/2).
Self-biased: RBM from vdd into an nmos diode gives about 1 uA; the low comparator has a pmos pair
(input near 0.40 V), the high one an nmos pair. Whole cell about 6 uA.} 0 -450 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -190 0 0 {name=p1 lab=vint}
C {devices/opin.sym} 0 -160 0 0 {name=p2 lab=vlow}
C {devices/opin.sym} 0 -130 0 0 {name=p3 lab=vhigh}
C {devices/iopin.sym} 0 -100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -70 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RS0 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=th}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=vss}
T {threshold string, top part (2 of 9): th at 7vdd/9 = vdd - 0.40 V at 1.8 V} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=RS1 W=0.35 L=375 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 70 0 0 {name=l4 lab=th}
C {devices/lab_pin.sym} 700 130 0 0 {name=l5 lab=tm}
C {devices/lab_pin.sym} 680 100 0 0 {name=l6 lab=vss}
T {threshold string, 2.5 of 9} 760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=RS2 W=0.35 L=375 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l7 lab=tm}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l8 lab=tl}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l9 lab=vss}
T {threshold string, 2.5 of 9} 1260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 100 0 0 {name=RS3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l10 lab=tl}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l12 lab=vss}
T {threshold string, bottom part (2 of 9): tl at 2vdd/9 = 0.40 V at 1.8 V} 1760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2200 100 0 0 {name=RBM W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l14 lab=nbm}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l15 lab=vss}
T {self-bias resistor: about 1 uA into the nmos diode} 2260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MNB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l16 lab=nbm}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l18 lab=nbm}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l19 lab=vss}
T {bias nmos diode} 2760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l20 lab=pbm}
C {devices/lab_pin.sym} 220 330 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 lab=nbm}
C {devices/lab_pin.sym} 220 300 0 0 {name=l23 lab=vss}
T {copy into the pmos diode} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MPB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 720 330 0 0 {name=l25 lab=pbm}
C {devices/lab_pin.sym} 680 300 0 0 {name=l26 lab=pbm}
C {devices/lab_pin.sym} 720 300 0 0 {name=l27 lab=vdd}
T {bias pmos diode} 760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MH1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l28 lab=hd}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l29 lab=ht}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=vint}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l31 lab=vss}
T {high comparator + input (vint), narrow and long: a large Vgs keeps the tail node low, so the pair stays saturated at 7vdd/9 with ss_cold pmos loads} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MH2 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l32 lab=ho}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l33 lab=ht}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l34 lab=th}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l35 lab=vss}
T {high comparator - input (7vdd/9), as the + input} 1760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MH3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l37 lab=hd}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l38 lab=hd}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l39 lab=vdd}
T {mirror load diode} 2260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MH4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l41 lab=ho}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l42 lab=hd}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l43 lab=vdd}
T {mirror load output} 2760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MH5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l44 lab=ht}
C {devices/lab_pin.sym} 220 530 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l46 lab=nbm}
C {devices/lab_pin.sym} 220 500 0 0 {name=l47 lab=vss}
T {tail, 1 uA} 260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MH6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 720 530 0 0 {name=l49 lab=hb}
C {devices/lab_pin.sym} 680 500 0 0 {name=l50 lab=ho}
C {devices/lab_pin.sym} 720 500 0 0 {name=l51 lab=vdd}
T {output inverter} 760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MH7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l52 lab=hb}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=ho}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l55 lab=vss}
T {output inverter} 1260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MH8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l57 lab=vhigh}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l58 lab=hb}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l59 lab=vdd}
T {output buffer} 1760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MH9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l60 lab=vhigh}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l62 lab=hb}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l63 lab=vss}
T {output buffer} 2260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=ML1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l64 lab=lt}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l65 lab=ld}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l66 lab=tl}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l67 lab=vdd}
T {low comparator input (vdd/4), diode side} 2760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=ML2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l68 lab=lt}
C {devices/lab_pin.sym} 220 730 0 0 {name=l69 lab=lo}
C {devices/lab_pin.sym} 180 700 0 0 {name=l70 lab=vint}
C {devices/lab_pin.sym} 220 700 0 0 {name=l71 lab=vdd}
T {low comparator input (vint)} 260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=ML3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l72 lab=ld}
C {devices/lab_pin.sym} 720 730 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 680 700 0 0 {name=l74 lab=ld}
C {devices/lab_pin.sym} 720 700 0 0 {name=l75 lab=vss}
T {mirror load diode} 760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=ML4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l76 lab=lo}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l78 lab=ld}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l79 lab=vss}
T {mirror load output} 1260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 700 0 0 {name=ML5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l81 lab=lt}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l82 lab=pbm}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l83 lab=vdd}
T {tail, 1 uA} 1760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=ML6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l85 lab=lb}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l86 lab=lo}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l87 lab=vdd}
T {output inverter} 2260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=ML7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 670 0 0 {name=l88 lab=lb}
C {devices/lab_pin.sym} 2720 730 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l90 lab=lo}
C {devices/lab_pin.sym} 2720 700 0 0 {name=l91 lab=vss}
T {output inverter} 2760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=ML8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 220 930 0 0 {name=l93 lab=vlow}
C {devices/lab_pin.sym} 180 900 0 0 {name=l94 lab=lb}
C {devices/lab_pin.sym} 220 900 0 0 {name=l95 lab=vdd}
T {output buffer} 260 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=ML9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 0 {name=l96 lab=vlow}
C {devices/lab_pin.sym} 720 930 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 680 900 0 0 {name=l98 lab=lb}
C {devices/lab_pin.sym} 720 900 0 0 {name=l99 lab=vss}
T {output buffer} 760 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 900 0 0 {name=Cw_hb value=4f m=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l100 lab=hb}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l101 lab=vss}
T {wire load: 4 terminals} 1260 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 900 0 0 {name=Cw_hd value=4f m=1}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l102 lab=hd}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l103 lab=vss}
T {wire load: 4 terminals} 1760 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 900 0 0 {name=Cw_ho value=4f m=1}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l104 lab=ho}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l105 lab=vss}
T {wire load: 4 terminals} 2260 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 900 0 0 {name=Cw_ht value=3f m=1}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l106 lab=ht}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l107 lab=vss}
T {wire load: 3 terminals} 2760 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1100 0 0 {name=Cw_lb value=4f m=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l108 lab=lb}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l109 lab=vss}
T {wire load: 4 terminals} 260 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 1100 0 0 {name=Cw_ld value=4f m=1}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l110 lab=ld}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l111 lab=vss}
T {wire load: 4 terminals} 760 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1100 0 0 {name=Cw_lo value=4f m=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l112 lab=lo}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l113 lab=vss}
T {wire load: 4 terminals} 1260 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 1100 0 0 {name=Cw_lt value=3f m=1}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l114 lab=lt}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l115 lab=vss}
T {wire load: 3 terminals} 1760 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 1100 0 0 {name=Cw_nbm value=5f m=1}
C {devices/lab_pin.sym} 2200 1070 0 0 {name=l116 lab=nbm}
C {devices/lab_pin.sym} 2200 1130 0 0 {name=l117 lab=vss}
T {wire load: 5 terminals} 2260 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 1100 0 0 {name=Cw_pbm value=4f m=1}
C {devices/lab_pin.sym} 2700 1070 0 0 {name=l118 lab=pbm}
C {devices/lab_pin.sym} 2700 1130 0 0 {name=l119 lab=vss}
T {wire load: 4 terminals} 2760 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1300 0 0 {name=Cw_th value=3f m=1}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l120 lab=th}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l121 lab=vss}
T {wire load: 3 terminals} 260 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 1300 0 0 {name=Cw_tl value=3f m=1}
C {devices/lab_pin.sym} 700 1270 0 0 {name=l122 lab=tl}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l123 lab=vss}
T {wire load: 3 terminals} 760 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1300 0 0 {name=Cw_tm value=2f m=1}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l124 lab=tm}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l125 lab=vss}
T {wire load: 2 terminals} 1260 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 1300 0 0 {name=Cw_vhigh value=2f m=1}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l126 lab=vhigh}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l127 lab=vss}
T {wire load: 2 terminals} 1760 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 1300 0 0 {name=Cw_vint value=2f m=1}
C {devices/lab_pin.sym} 2200 1270 0 0 {name=l128 lab=vint}
C {devices/lab_pin.sym} 2200 1330 0 0 {name=l129 lab=vss}
T {wire load: 2 terminals} 2260 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 1300 0 0 {name=Cw_vlow value=2f m=1}
C {devices/lab_pin.sym} 2700 1270 0 0 {name=l130 lab=vlow}
C {devices/lab_pin.sym} 2700 1330 0 0 {name=l131 lab=vss}
T {wire load: 2 terminals} 2760 1290 0 0 0.15 0.15 {}
