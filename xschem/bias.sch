v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: a beta multiplier (res_high_po RB, about 4 uA a unit) biases three OTAs. One forces vdiv = vdd/2
across res_high_po RREF: every iref_* sink is vdiv/RREF (10 uA at tt for the pumps, 40 uA for vtoi and
band_dac), so band step, vtoi gain and pump current follow the same resistor type (design review R2).
vref: an OTA loop around a follower pair (native nmos sources, lvt pmos sinks, biased by a diode stack)
and a 2 pF MIM: R_P's 50 uA / 200 ps pulses move vref about 5 mV, a DC load of +-25 uA under 11 mV.
vpreset: a unity OTA buffer. Start-up: MS1 pulls the beta mirror's pmos gate down while ng is low.
en=0: mirror gates pulled off, the divider opened at the top, RREF opened at its foot, the followers' gates turned off.} 0 -690 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -310 0 0 {name=p1 lab=en}
C {devices/ipin.sym} 0 -295 0 0 {name=p10 lab=boost}
C {devices/opin.sym} 0 -280 0 0 {name=p2 lab=iref_cpi}
C {devices/opin.sym} 0 -250 0 0 {name=p3 lab=iref_cpp}
C {devices/opin.sym} 0 -220 0 0 {name=p4 lab=iref_vtoi}
C {devices/opin.sym} 0 -190 0 0 {name=p5 lab=iref_dac}
C {devices/opin.sym} 0 -160 0 0 {name=p6 lab=vref}
C {devices/opin.sym} 0 -130 0 0 {name=p7 lab=vpreset}
C {devices/iopin.sym} 0 -100 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 -70 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPE L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {enable inverter} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=vss}
T {enable inverter} 760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MB1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11 lab=pg}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=vdd}
T {beta mirror pmos diode, lvt, L=2} 1260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 100 0 0 {name=MB2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l15 lab=pg}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l16 lab=vdd}
T {beta mirror pmos} 1760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MB3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l17 lab=ng}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l19 lab=ng}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l20 lab=vss}
T {beta nmos diode, 1 unit} 2260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MB4 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l22 lab=rs}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l23 lab=ng}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l24 lab=vss}
T {beta nmos, 4 units (K = 4)} 2760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l25 lab=rs}
C {devices/lab_pin.sym} 200 330 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l27 lab=vss}
T {RB: sets the beta current, about 4 uA a unit at tt} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MS0 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 720 330 0 0 {name=l29 lab=st}
C {devices/lab_pin.sym} 680 300 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 720 300 0 0 {name=l31 lab=vdd}
T {start-up pull-up, very weak (L=20): under 1 uA once running} 760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l32 lab=st}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=ng}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l35 lab=vss}
T {start-up sense: ng up means running, st goes low} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l36 lab=st}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l39 lab=vss}
T {start-up held off when disabled} 1760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l40 lab=pg}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l42 lab=st}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l43 lab=vss}
T {start-up kick: pulls pg down while st is high} 2260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MX1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l45 lab=pg}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l47 lab=vdd}
T {disable: pmos gate to vdd when en=0} 2760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l48 lab=ng}
C {devices/lab_pin.sym} 220 530 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 220 500 0 0 {name=l51 lab=vss}
T {disable: nmos gate to vss when en=0} 260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MXD L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 720 530 0 0 {name=l53 lab=ndv}
C {devices/lab_pin.sym} 680 500 0 0 {name=l54 lab=enb}
C {devices/lab_pin.sym} 720 500 0 0 {name=l55 lab=vdd}
T {divider switch at the top: opens the 9 uA path when en=0, so vdiv and every OTA input fall to 0} 760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RD1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l56 lab=ndv}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l57 lab=vdiv}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 lab=vss}
T {divider top, about 100 kOhm: vdiv = vdd/2 (the switch drop is under 1 mV)} 1260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 500 0 0 {name=RD2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l59 lab=vdiv}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l61 lab=vss}
T {divider bottom, same as RD1} 1760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MAr L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l62 lab=dr}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l63 lab=tr}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l64 lab=vdiv}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l65 lab=vss}
T {V/R loop OTA: + input, L=1 for offset} 2260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=MBr L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l66 lab=oa}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l67 lab=tr}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l68 lab=fb}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l69 lab=vss}
T {V/R loop OTA: - input} 2760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=MCr L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 220 730 0 0 {name=l71 lab=dr}
C {devices/lab_pin.sym} 180 700 0 0 {name=l72 lab=dr}
C {devices/lab_pin.sym} 220 700 0 0 {name=l73 lab=vdd}
T {V/R loop OTA: mirror load diode, lvt for headroom} 260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 700 0 0 {name=MDr L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 720 730 0 0 {name=l75 lab=oa}
C {devices/lab_pin.sym} 680 700 0 0 {name=l76 lab=dr}
C {devices/lab_pin.sym} 720 700 0 0 {name=l77 lab=vdd}
T {V/R loop OTA: mirror load output} 760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MEr L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l78 lab=tr}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l80 lab=ng}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l81 lab=vss}
T {V/R loop OTA: tail, 1 x the beta-multiplier unit} 1260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 700 0 0 {name=MR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l82 lab=pr}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l83 lab=fb}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l84 lab=oa}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l85 lab=vss}
T {V/R follower, native, smallest: oa sits within 0.2 V of fb, inside the OTA range at ss_cold, where an lvt follower railed oa and left I_ref 2 % low} 1760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2200 700 0 0 {name=RREF W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l86 lab=fb}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l87 lab=rb}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l88 lab=vss}
T {RREF: about 90 kOhm, I_ref = 10 uA at tt} 2260 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 700 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l89 lab=oa}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l90 lab=vss}
T {V/R loop compensation, about 0.2 pF on the OTA output} 2760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MXR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l91 lab=oa}
C {devices/lab_pin.sym} 220 930 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 180 900 0 0 {name=l93 lab=enb}
C {devices/lab_pin.sym} 220 900 0 0 {name=l94 lab=vss}
T {disable: follower gate to vss when en=0} 260 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 900 0 0 {name=MR1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 720 930 0 0 {name=l96 lab=pr}
C {devices/lab_pin.sym} 680 900 0 0 {name=l97 lab=pr}
C {devices/lab_pin.sym} 720 900 0 0 {name=l98 lab=vdd}
T {I_ref pmos diode, lvt} 760 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MR2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l100 lab=nr}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l101 lab=pr}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l102 lab=vdd}
T {copies I_ref into the nmos diode} 1260 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=MR3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l103 lab=nr}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l105 lab=nr}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l106 lab=vss}
T {nmos diode for the iref sinks, 10 uA} 1760 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=MO1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l107 lab=iref_cpi}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l109 lab=nr}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l110 lab=vss}
T {iref_cpi: 10 uA sink, 1:1} 2260 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=MO2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l111 lab=iref_cpp}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l113 lab=nr}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l114 lab=vss}
T {iref_cpp: 10 uA sink, 1:1} 2760 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MO3 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l115 lab=iref_vtoi}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l117 lab=nr}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l118 lab=vss}
T {iref_vtoi: 40 uA sink, 1:4} 260 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=MO4 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l119 lab=iref_dac}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l121 lab=nr}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l122 lab=vss}
T {iref_dac: 40 uA sink, 1:4} 760 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MAv L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l123 lab=dv}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l124 lab=tv}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l125 lab=vdiv}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l126 lab=vss}
T {vref loop OTA: + input, L=1 for offset} 1260 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1100 0 0 {name=MBv L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l127 lab=va}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l128 lab=tv}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l129 lab=vref}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l130 lab=vss}
T {vref loop OTA: - input} 1760 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1100 0 0 {name=MCv L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2220 1130 0 0 {name=l132 lab=dv}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l133 lab=dv}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l134 lab=vdd}
T {vref loop OTA: mirror load diode, lvt for headroom} 2260 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1100 0 0 {name=MDv L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1070 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2720 1130 0 0 {name=l136 lab=va}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l137 lab=dv}
C {devices/lab_pin.sym} 2720 1100 0 0 {name=l138 lab=vdd}
T {vref loop OTA: mirror load output} 2760 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MEv L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l139 lab=tv}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l141 lab=ng}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l142 lab=vss}
T {vref loop OTA: tail, 2 x the beta-multiplier unit} 260 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1300 0 0 {name=MVT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l144 lab=va}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l145 lab=pg}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l146 lab=vdd}
T {stack source: the bias current into va, so the OTA only corrects} 760 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MVS L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l147 lab=vb}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l149 lab=ng}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l150 lab=vss}
T {stack sink: the same current out of vb, through the two diodes} 1260 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 1300 0 0 {name=MVD1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l151 lab=va}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l152 lab=vm}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l153 lab=va}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l154 lab=vss}
T {native diode: va = vref + Vgs(native), 0.82..0.90 V, inside the OTA's output range} 1760 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1300 0 0 {name=MVD2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1270 0 0 {name=l155 lab=vm}
C {devices/lab_pin.sym} 2220 1330 0 0 {name=l156 lab=vb}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l157 lab=vb}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l158 lab=vdd}
T {pmos diode: vb = vref - Vsg} 2260 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 1300 0 0 {name=MVN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1270 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2720 1330 0 0 {name=l160 lab=vref}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l161 lab=va}
C {devices/lab_pin.sym} 2720 1300 0 0 {name=l162 lab=vss}
T {output follower, native: sources vref's load current (DN pulses, acquisition)} 2760 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MVP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l163 lab=vref}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l165 lab=vb}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l166 lab=vdd}
T {output follower, lvt pmos: sinks vref's load current (UP pulses, acquisition)} 260 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MXA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l167 lab=va}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l169 lab=enb}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l170 lab=vss}
T {disable: native follower gate to vss when en=0} 760 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MXV L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l172 lab=vb}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l173 lab=en}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l174 lab=vdd}
T {disable: output pmos gate to vdd when en=0 (no path through the followers)} 1260 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1500 0 0 {name=CVB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l175 lab=va}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l176 lab=vss}
T {vref loop compensation on the OTA output, about 0.5 pF} 1760 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1500 0 0 {name=CV model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1470 0 0 {name=l177 lab=vref}
C {devices/lab_pin.sym} 2200 1530 0 0 {name=l178 lab=vss}
T {vref decoupling, about 2 pF MIM: R_P's 10 fC pulses move vref by 5 mV} 2260 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1500 0 0 {name=MAp L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l179 lab=dp}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l180 lab=tp}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l181 lab=vdiv}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l182 lab=vss}
T {vpreset buffer (slews C_I, 5 pF, to 0.9 V in about 0.25 us): + input, L=1 for offset} 2760 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MBp L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l183 lab=vpreset}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l184 lab=tp}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l185 lab=vpreset}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l186 lab=vss}
T {vpreset buffer (slews C_I, 5 pF, to 0.9 V in about 0.25 us): - input} 260 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1700 0 0 {name=MCp L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l188 lab=dp}
C {devices/lab_pin.sym} 680 1700 0 0 {name=l189 lab=dp}
C {devices/lab_pin.sym} 720 1700 0 0 {name=l190 lab=vdd}
T {vpreset buffer (slews C_I, 5 pF, to 0.9 V in about 0.25 us): mirror load diode, lvt for headroom} 760 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1700 0 0 {name=MDp L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l192 lab=vpreset}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l193 lab=dp}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l194 lab=vdd}
T {vpreset buffer (slews C_I, 5 pF, to 0.9 V in about 0.25 us): mirror load output} 1260 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1700 0 0 {name=MEp L=2 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l195 lab=tp}
C {devices/lab_pin.sym} 1720 1730 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l197 lab=ng}
C {devices/lab_pin.sym} 1720 1700 0 0 {name=l198 lab=vss}
T {vpreset buffer (slews C_I, 5 pF, to 0.9 V in about 0.25 us): tail, 5 x the beta-multiplier unit} 1760 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1700 0 0 {name=CP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1670 0 0 {name=l199 lab=vpreset}
C {devices/lab_pin.sym} 2200 1730 0 0 {name=l200 lab=vss}
T {vpreset compensation, about 0.2 pF} 2260 1690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 1700 0 0 {name=Cw_dp value=4f m=1}
C {devices/lab_pin.sym} 2700 1670 0 0 {name=l201 lab=dp}
C {devices/lab_pin.sym} 2700 1730 0 0 {name=l202 lab=vss}
T {wire load: 4 terminals} 2760 1690 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1900 0 0 {name=Cw_dr value=4f m=1}
C {devices/lab_pin.sym} 200 1870 0 0 {name=l203 lab=dr}
C {devices/lab_pin.sym} 200 1930 0 0 {name=l204 lab=vss}
T {wire load: 4 terminals} 260 1890 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 1900 0 0 {name=Cw_dv value=4f m=1}
C {devices/lab_pin.sym} 700 1870 0 0 {name=l205 lab=dv}
C {devices/lab_pin.sym} 700 1930 0 0 {name=l206 lab=vss}
T {wire load: 4 terminals} 760 1890 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1900 0 0 {name=Cw_en value=5f m=1}
C {devices/lab_pin.sym} 1200 1870 0 0 {name=l207 lab=en}
C {devices/lab_pin.sym} 1200 1930 0 0 {name=l208 lab=vss}
T {wire load: 5 terminals} 1260 1890 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 1900 0 0 {name=Cw_enb value=8f m=1}
C {devices/lab_pin.sym} 1700 1870 0 0 {name=l209 lab=enb}
C {devices/lab_pin.sym} 1700 1930 0 0 {name=l210 lab=vss}
T {wire load: 8 terminals} 1760 1890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 1900 0 0 {name=Cw_fb value=3f m=1}
C {devices/lab_pin.sym} 2200 1870 0 0 {name=l211 lab=fb}
C {devices/lab_pin.sym} 2200 1930 0 0 {name=l212 lab=vss}
T {wire load: 3 terminals} 2260 1890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 1900 0 0 {name=Cw_iref_cpi value=2f m=1}
C {devices/lab_pin.sym} 2700 1870 0 0 {name=l213 lab=iref_cpi}
C {devices/lab_pin.sym} 2700 1930 0 0 {name=l214 lab=vss}
T {wire load: 1 terminals} 2760 1890 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2100 0 0 {name=Cw_iref_cpp value=2f m=1}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l215 lab=iref_cpp}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l216 lab=vss}
T {wire load: 1 terminals} 260 2090 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 2100 0 0 {name=Cw_iref_dac value=2f m=1}
C {devices/lab_pin.sym} 700 2070 0 0 {name=l217 lab=iref_dac}
C {devices/lab_pin.sym} 700 2130 0 0 {name=l218 lab=vss}
T {wire load: 1 terminals} 760 2090 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 2100 0 0 {name=Cw_iref_vtoi value=2f m=1}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l219 lab=iref_vtoi}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l220 lab=vss}
T {wire load: 1 terminals} 1260 2090 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 2100 0 0 {name=Cw_ndv value=2f m=1}
C {devices/lab_pin.sym} 1700 2070 0 0 {name=l221 lab=ndv}
C {devices/lab_pin.sym} 1700 2130 0 0 {name=l222 lab=vss}
T {wire load: 2 terminals} 1760 2090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 2100 0 0 {name=Cw_ng value=10f m=1}
C {devices/lab_pin.sym} 2200 2070 0 0 {name=l223 lab=ng}
C {devices/lab_pin.sym} 2200 2130 0 0 {name=l224 lab=vss}
T {wire load: 10 terminals} 2260 2090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 2100 0 0 {name=Cw_nr value=7f m=1}
C {devices/lab_pin.sym} 2700 2070 0 0 {name=l225 lab=nr}
C {devices/lab_pin.sym} 2700 2130 0 0 {name=l226 lab=vss}
T {wire load: 7 terminals} 2760 2090 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2300 0 0 {name=Cw_oa value=5f m=1}
C {devices/lab_pin.sym} 200 2270 0 0 {name=l227 lab=oa}
C {devices/lab_pin.sym} 200 2330 0 0 {name=l228 lab=vss}
T {wire load: 5 terminals} 260 2290 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 2300 0 0 {name=Cw_pg value=7f m=1}
C {devices/lab_pin.sym} 700 2270 0 0 {name=l229 lab=pg}
C {devices/lab_pin.sym} 700 2330 0 0 {name=l230 lab=vss}
T {wire load: 7 terminals} 760 2290 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 2300 0 0 {name=Cw_pr value=4f m=1}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l231 lab=pr}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=l232 lab=vss}
T {wire load: 4 terminals} 1260 2290 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 2300 0 0 {name=Cw_rs value=2f m=1}
C {devices/lab_pin.sym} 1700 2270 0 0 {name=l233 lab=rs}
C {devices/lab_pin.sym} 1700 2330 0 0 {name=l234 lab=vss}
T {wire load: 2 terminals} 1760 2290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 2300 0 0 {name=Cw_st value=4f m=1}
C {devices/lab_pin.sym} 2200 2270 0 0 {name=l235 lab=st}
C {devices/lab_pin.sym} 2200 2330 0 0 {name=l236 lab=vss}
T {wire load: 4 terminals} 2260 2290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 2300 0 0 {name=Cw_tp value=3f m=1}
C {devices/lab_pin.sym} 2700 2270 0 0 {name=l237 lab=tp}
C {devices/lab_pin.sym} 2700 2330 0 0 {name=l238 lab=vss}
T {wire load: 3 terminals} 2760 2290 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2500 0 0 {name=Cw_tr value=3f m=1}
C {devices/lab_pin.sym} 200 2470 0 0 {name=l239 lab=tr}
C {devices/lab_pin.sym} 200 2530 0 0 {name=l240 lab=vss}
T {wire load: 3 terminals} 260 2490 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 2500 0 0 {name=Cw_tv value=3f m=1}
C {devices/lab_pin.sym} 700 2470 0 0 {name=l241 lab=tv}
C {devices/lab_pin.sym} 700 2530 0 0 {name=l242 lab=vss}
T {wire load: 3 terminals} 760 2490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 2500 0 0 {name=Cw_va value=8f m=1}
C {devices/lab_pin.sym} 1200 2470 0 0 {name=l243 lab=va}
C {devices/lab_pin.sym} 1200 2530 0 0 {name=l244 lab=vss}
T {wire load: 8 terminals} 1260 2490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 2500 0 0 {name=Cw_vb value=5f m=1}
C {devices/lab_pin.sym} 1700 2470 0 0 {name=l245 lab=vb}
C {devices/lab_pin.sym} 1700 2530 0 0 {name=l246 lab=vss}
T {wire load: 5 terminals} 1760 2490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 2500 0 0 {name=Cw_vdiv value=5f m=1}
C {devices/lab_pin.sym} 2200 2470 0 0 {name=l247 lab=vdiv}
C {devices/lab_pin.sym} 2200 2530 0 0 {name=l248 lab=vss}
T {wire load: 5 terminals} 2260 2490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 2500 0 0 {name=Cw_vm value=2f m=1}
C {devices/lab_pin.sym} 2700 2470 0 0 {name=l249 lab=vm}
C {devices/lab_pin.sym} 2700 2530 0 0 {name=l250 lab=vss}
T {wire load: 2 terminals} 2760 2490 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2700 0 0 {name=Cw_vpreset value=4f m=1}
C {devices/lab_pin.sym} 200 2670 0 0 {name=l251 lab=vpreset}
C {devices/lab_pin.sym} 200 2730 0 0 {name=l252 lab=vss}
T {wire load: 4 terminals} 260 2690 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 2700 0 0 {name=Cw_vref value=4f m=1}
C {devices/lab_pin.sym} 700 2670 0 0 {name=l253 lab=vref}
C {devices/lab_pin.sym} 700 2730 0 0 {name=l254 lab=vss}
T {wire load: 4 terminals} 760 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2900 0 0 {name=MXRF L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2870 0 0 {name=l255 lab=rb}
C {devices/lab_pin.sym} 220 2930 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l257 lab=en}
C {devices/lab_pin.sym} 220 2900 0 0 {name=l258 lab=vss}
T {disable: opens RREF, since the native follower conducts at oa = 0; wide, so its drop is under 0.1 % of vdiv} 260 2890 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 2900 0 0 {name=Cw_rb value=2f m=1}
C {devices/lab_pin.sym} 700 2870 0 0 {name=l259 lab=rb}
C {devices/lab_pin.sym} 700 2930 0 0 {name=l260 lab=vss}
T {wire load: 2 terminals} 760 2890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3100 0 0 {name=MO3F L=1 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3070 0 0 {name=l261 lab=x3f}
C {devices/lab_pin.sym} 220 3130 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l263 lab=nr}
C {devices/lab_pin.sym} 220 3100 0 0 {name=l264 lab=vss}
T {fast boost of iref_vtoi, 12 units: 160 uA in all while fast is high, matched by vtoi's diode bank} 260 3090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3100 0 0 {name=SO3F L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3070 0 0 {name=l265 lab=iref_vtoi}
C {devices/lab_pin.sym} 720 3130 0 0 {name=l266 lab=x3f}
C {devices/lab_pin.sym} 680 3100 0 0 {name=l267 lab=boost}
C {devices/lab_pin.sym} 720 3100 0 0 {name=l268 lab=vss}
T {boost switch in the drain} 760 3090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3100 0 0 {name=MO4F L=1 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3070 0 0 {name=l269 lab=x4f}
C {devices/lab_pin.sym} 1220 3130 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 1180 3100 0 0 {name=l271 lab=nr}
C {devices/lab_pin.sym} 1220 3100 0 0 {name=l272 lab=vss}
T {fast boost of iref_dac, 12 units, matched by band_dac's diode bank} 1260 3090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3100 0 0 {name=SO4F L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3070 0 0 {name=l273 lab=iref_dac}
C {devices/lab_pin.sym} 1720 3130 0 0 {name=l274 lab=x4f}
C {devices/lab_pin.sym} 1680 3100 0 0 {name=l275 lab=boost}
C {devices/lab_pin.sym} 1720 3100 0 0 {name=l276 lab=vss}
T {boost switch in the drain} 1760 3090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 3100 0 0 {name=Cw_x3f value=2f m=1}
C {devices/lab_pin.sym} 2200 3070 0 0 {name=l277 lab=x3f}
C {devices/lab_pin.sym} 2200 3130 0 0 {name=l278 lab=vss}
T {wire load: 2 terminals} 2260 3090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 3100 0 0 {name=Cw_x4f value=2f m=1}
C {devices/lab_pin.sym} 2700 3070 0 0 {name=l279 lab=x4f}
C {devices/lab_pin.sym} 2700 3130 0 0 {name=l280 lab=vss}
T {wire load: 2 terminals} 2760 3090 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 3300 0 0 {name=Cw_boost value=3f m=1}
C {devices/lab_pin.sym} 200 3270 0 0 {name=l281 lab=boost}
C {devices/lab_pin.sym} 200 3330 0 0 {name=l282 lab=vss}
T {wire load: 3 terminals} 260 3290 0 0 0.15 0.15 {}
