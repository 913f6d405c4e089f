v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_dac: binary current DAC into the ring node: iout = code x I_u, I_u = 6 units of 10 uA (ibias 40 uA).
ibias is vref/R_ref from bias (res_high_po), so the band step follows vtoi's 1/RI gain over corners (R2).
Each weight is a long-L lvt pmos mirror on the filtered gate pbf, steered at its drain: a pmos switch into iout
when its band bit is 1, a pmos dump to vss when it is 0. The weights always conduct, so a band change leaves pbf alone.
fast high closes a switch across the filter resistor, so pbf settles within the bias wait.} 0 -470 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -250 0 0 {name=p1 lab=band2}
C {devices/ipin.sym} 0 -220 0 0 {name=p2 lab=band1}
C {devices/ipin.sym} 0 -190 0 0 {name=p3 lab=band0}
C {devices/ipin.sym} 0 -160 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} 0 -40 0 0 {name=p8 lab=fast}
C {devices/ipin.sym} 0 -25 0 0 {name=p9 lab=boost}
C {devices/opin.sym} 0 -130 0 0 {name=p5 lab=iout}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -70 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MPB L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {bias diode, 4 units of 4/1 lvt} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MPM0 L=1 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 lab=d0}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=pbf}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=vdd}
T {weight 1: 6 units, L=1 for matching} 760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MPS0 L=0.35 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 lab=d0}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l10 lab=iout}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l11 lab=bb0}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 lab=vdd}
T {switch: on when band0 = 1; wide for a small drop} 1260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l14 lab=bb0}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l15 lab=band0}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l16 lab=vdd}
T {inverter for band0} 1760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l17 lab=bb0}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l19 lab=band0}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l20 lab=vss}
T {inverter for band0} 2260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 100 0 0 {name=MPM1 L=1 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l23 lab=pbf}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l24 lab=vdd}
T {weight 2: 12 units, L=1 for matching} 2760 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MPS1 L=0.35 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l26 lab=iout}
C {devices/lab_pin.sym} 180 300 0 0 {name=l27 lab=bb1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd}
T {switch: on when band1 = 1; wide for a small drop} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 720 330 0 0 {name=l30 lab=bb1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 lab=band1}
C {devices/lab_pin.sym} 720 300 0 0 {name=l32 lab=vdd}
T {inverter for band1} 760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 lab=bb1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 lab=band1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 lab=vss}
T {inverter for band1} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 300 0 0 {name=MPM2 L=1 W=4 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l38 lab=d2}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l39 lab=pbf}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l40 lab=vdd}
T {weight 4: 24 units, L=1 for matching} 1760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 300 0 0 {name=MPS2 L=0.35 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l41 lab=d2}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l42 lab=iout}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l43 lab=bb2}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l44 lab=vdd}
T {switch: on when band2 = 1; wide for a small drop} 2260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l46 lab=bb2}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l47 lab=band2}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l48 lab=vdd}
T {inverter for band2} 2760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l49 lab=bb2}
C {devices/lab_pin.sym} 220 530 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l51 lab=band2}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 lab=vss}
T {inverter for band2} 260 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 500 0 0 {name=Cw_band0 value=2f m=1}
C {devices/lab_pin.sym} 700 470 0 0 {name=l53 lab=band0}
C {devices/lab_pin.sym} 700 530 0 0 {name=l54 lab=vss}
T {wire load: 2 terminals} 760 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 500 0 0 {name=Cw_band1 value=2f m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l55 lab=band1}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l56 lab=vss}
T {wire load: 2 terminals} 1260 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 500 0 0 {name=Cw_band2 value=2f m=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l57 lab=band2}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l58 lab=vss}
T {wire load: 2 terminals} 1760 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 500 0 0 {name=Cw_bb0 value=3f m=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l59 lab=bb0}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l60 lab=vss}
T {wire load: 3 terminals} 2260 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 500 0 0 {name=Cw_bb1 value=3f m=1}
C {devices/lab_pin.sym} 2700 470 0 0 {name=l61 lab=bb1}
C {devices/lab_pin.sym} 2700 530 0 0 {name=l62 lab=vss}
T {wire load: 3 terminals} 2760 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 700 0 0 {name=Cw_bb2 value=3f m=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l63 lab=bb2}
C {devices/lab_pin.sym} 200 730 0 0 {name=l64 lab=vss}
T {wire load: 3 terminals} 260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 700 0 0 {name=Cw_d0 value=3f m=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l65 lab=d0}
C {devices/lab_pin.sym} 700 730 0 0 {name=l66 lab=vss}
T {wire load: 3 terminals} 760 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 700 0 0 {name=Cw_d1 value=3f m=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l67 lab=d1}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l68 lab=vss}
T {wire load: 3 terminals} 1260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 700 0 0 {name=Cw_d2 value=3f m=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l69 lab=d2}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l70 lab=vss}
T {wire load: 3 terminals} 1760 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 700 0 0 {name=Cw_ibias value=5f m=1}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l71 lab=ibias}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l72 lab=vss}
T {wire load: 5 terminals} 2260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 700 0 0 {name=Cw_iout value=3f m=1}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l73 lab=iout}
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
T {pmos gate filter, about 2.3 MOhm: corner near 5 kHz with CFP and the weights} 1260 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 900 0 0 {name=CFP L=8 W=10 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l88 lab=pbf}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l89 lab=vdd}
T {MOS capacitor, about 10 pF to vdd, so supply noise moves gate and source alike} 1760 890 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=MPD0 L=0.35 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l98 lab=d0}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l100 lab=band0}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l101 lab=vdd}
T {dump: on when band0 = 0, so weight 1 always conducts and a band change leaves pbf alone} 260 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1100 0 0 {name=MPD1 L=0.35 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l102 lab=d1}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l104 lab=band1}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l105 lab=vdd}
T {dump: on when band1 = 0, so weight 2 always conducts and a band change leaves pbf alone} 760 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1100 0 0 {name=MPD2 L=0.35 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l106 lab=d2}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l108 lab=band2}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l109 lab=vdd}
T {dump: on when band2 = 0, so weight 4 always conducts and a band change leaves pbf alone} 1260 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 1100 0 0 {name=Cw_pbf value=7f m=1}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l110 lab=pbf}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l111 lab=vss}
T {wire load: 7 terminals} 1760 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 1100 0 0 {name=Cw_fast value=4f m=1}
C {devices/lab_pin.sym} 2200 1070 0 0 {name=l112 lab=fast}
C {devices/lab_pin.sym} 2200 1130 0 0 {name=l113 lab=vss}
T {wire load: 4 terminals} 2260 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 1100 0 0 {name=Cw_fastb value=3f m=1}
C {devices/lab_pin.sym} 2700 1070 0 0 {name=l114 lab=fastb}
C {devices/lab_pin.sym} 2700 1130 0 0 {name=l115 lab=vss}
T {wire load: 3 terminals} 2760 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=MPBF L=1 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l117 lab=xbf}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l118 lab=ibias}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l119 lab=vdd}
T {fast diode bank, 12 units beside MPB: bias sinks 160 uA while fast is high, so ibias keeps its level and pbf slews 4 times faster} 260 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1300 0 0 {name=SPBF L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l120 lab=xbf}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l121 lab=ibias}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l122 lab=boostb}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l123 lab=vdd}
T {bank switch in the drain, so its drop leaves the level alone} 760 1290 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1300 0 0 {name=Cw_xbf value=2f m=1}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l124 lab=xbf}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l125 lab=vss}
T {wire load: 2 terminals} 1260 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MIP3 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l135 lab=boostb}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l136 lab=boost}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l137 lab=vdd}
T {boost inverter} 1260 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=MIN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l138 lab=boostb}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l140 lab=boost}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l141 lab=vss}
T {boost inverter} 1760 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 1500 0 0 {name=Cw_boostb value=3f m=1}
C {devices/lab_pin.sym} 2700 1470 0 0 {name=l144 lab=boostb}
C {devices/lab_pin.sym} 2700 1530 0 0 {name=l145 lab=vss}
T {wire load: 3 terminals} 2760 1490 0 0 0.15 0.15 {}
