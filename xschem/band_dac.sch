v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_dac: binary current DAC into the ring node: iout = code x I_u, I_u = 6 units of 10 uA (ibias 40 uA).
ibias is vref/R_ref from bias (res_high_po), so the band step follows vtoi's 1/RI gain over corners (R2).
Each weight is a long-L lvt pmos mirror with a pmos switch in series, gated by the inverted band bit.} 0 -470 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -250 0 0 {name=p1 lab=band2}
C {devices/ipin.sym} 0 -220 0 0 {name=p2 lab=band1}
C {devices/ipin.sym} 0 -190 0 0 {name=p3 lab=band0}
C {devices/ipin.sym} 0 -160 0 0 {name=p4 lab=ibias}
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
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=ibias}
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
C {devices/lab_pin.sym} 2680 100 0 0 {name=l23 lab=ibias}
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
C {devices/lab_pin.sym} 1680 300 0 0 {name=l39 lab=ibias}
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
C {devices/capa.sym} 700 700 0 0 {name=Cw_d0 value=2f m=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l65 lab=d0}
C {devices/lab_pin.sym} 700 730 0 0 {name=l66 lab=vss}
T {wire load: 2 terminals} 760 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 700 0 0 {name=Cw_d1 value=2f m=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l67 lab=d1}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l68 lab=vss}
T {wire load: 2 terminals} 1260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 700 0 0 {name=Cw_d2 value=2f m=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l69 lab=d2}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l70 lab=vss}
T {wire load: 2 terminals} 1760 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 700 0 0 {name=Cw_ibias value=5f m=1}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l71 lab=ibias}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l72 lab=vss}
T {wire load: 5 terminals} 2260 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 700 0 0 {name=Cw_iout value=3f m=1}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l73 lab=iout}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l74 lab=vss}
T {wire load: 3 terminals} 2760 690 0 0 0.15 0.15 {}
