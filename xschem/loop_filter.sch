v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter: C_I from vint to vss; R_P from vprop to vref with C_P from vprop to vss.
C_I: cap_mim_m3_1 47.3 um square, 4.5 pF (2 fF/um2 typical): the zero K_I I_I / (C_I K_P I_P R_P) at 233 kHz or more over corners, N and the control window (bench model on 529e93e).
R_P: res_high_po 1 um x 45 um, 15.0 kOhm typical, 17.9 kOhm at ss: f_c = K_P I_P R_P / (2 pi N) of 1.2 to 1.7 MHz at tt (bench model on 529e93e) with I_P of 14 to 49 uA, the codes the controller trims.
C_P: cap_mim_m3_1 14.8 um square, 0.45 pF. With vtoi's vprop input (about 9 fF, cpfilter bench, tt) and cp_prop's output
the node holds about 0.47 pF: the pole 1/(2 pi R_P C) sits near 23 MHz (tt) and 17 MHz (ss), above 8 f_c (design review R6).
Wire loads: only the 1 fF per terminal rule on vint and vprop.} 0 -450 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -150 0 0 {name=p1 lab=vint}
C {devices/iopin.sym} 0 -120 0 0 {name=p2 lab=vprop}
C {devices/iopin.sym} 0 -90 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} 0 -60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -30 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CI model=cap_mim_m3_1 W=47.3 L=47.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=vint}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=vss}
T {C_I = 4.5 pF: the integral capacitor; sets the zero with R_P and the pump currents} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=RP W=1.0 L=45.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l3 lab=vprop}
C {devices/lab_pin.sym} 620 30 0 0 {name=l4 lab=vref}
C {devices/lab_pin.sym} 600 0 0 0 {name=l5 lab=vss}
T {R_P = 15 kOhm: sets the loop bandwidth with K_P and I_P; 1 um wide keeps its stray capacitance small} 680 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CP model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l6 lab=vprop}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l7 lab=vss}
T {C_P = 0.45 pF: with vtoi and the pump about 0.47 pF at vprop, pole above 8 f_c at ss} 1100 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 640 0 0 {name=Cw_vint value=2f m=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l8 lab=vint}
C {devices/lab_pin.sym} 200 670 0 0 {name=l9 lab=vss}
T {wire load: 1 terminal} 220 680 0 0 0.15 0.15 {}
C {devices/capa.sym} 620 640 0 0 {name=Cw_vprop value=2f m=1}
C {devices/lab_pin.sym} 620 610 0 0 {name=l10 lab=vprop}
C {devices/lab_pin.sym} 620 670 0 0 {name=l11 lab=vss}
T {wire load: 2 terminals} 640 680 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 640 0 0 {name=Cw_vref value=2f m=1}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l12 lab=vref}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l13 lab=vss}
T {wire load: 1 terminal} 1060 680 0 0 0.15 0.15 {}
