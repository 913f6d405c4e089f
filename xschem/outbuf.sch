v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: four inverters from the full-swing ring clock to the 200 fF pin.
Stages pair up with equal delays (first with second, third with last), so each pair's
rise-fall skew cancels and the pin's duty holds over temperature. Four stages: out follows ck.} 0 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=ck}
C {devices/opin.sym} 0 -70 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -10 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {first stage: minimum devices, so ring_buf's ck sees about 2 fF} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 220 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 120 0 0 {name=l8 lab=vss}
T {pmos twice the nmos} 260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=n2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {second stage: its skew cancels most of the first's; 1.1 um pmos sets the pin's duty,
about 1.3 % per 0.1 um, near 50 % on ring_buf's ck (48 % high at tt)} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l13 lab=n2}
C {devices/lab_pin.sym} 580 120 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 620 150 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 120 0 0 {name=l16 lab=vss}
T {minimum nmos} 660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=n3}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {third stage: P:N 3 and about the last stage's delay, so the two skews cancel over temperature} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l21 lab=n3}
C {devices/lab_pin.sym} 980 120 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l24 lab=vss}
T {1 um nmos: the last stage's 20 um of gate is a fan-out of 5} 1060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M7 L=0.15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 lab=n3}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 lab=vdd}
T {last stage: 15 um pmos keeps the swing full into 200 fF at ss (1.67 V of 1.71)} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M8 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l30 lab=n3}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l32 lab=vss}
T {5 um nmos: P:N 3 equalises the pin's edges} 1460 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 320 0 0 {name=Cw_ck value=2f m=1}
C {devices/lab_pin.sym} 200 290 0 0 {name=l33 lab=ck}
C {devices/lab_pin.sym} 200 350 0 0 {name=l34 lab=vss}
T {wire load: 2 gates} 220 360 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 320 0 0 {name=Cw_n1 value=4f m=1}
C {devices/lab_pin.sym} 400 290 0 0 {name=l35 lab=n1}
C {devices/lab_pin.sym} 400 350 0 0 {name=l36 lab=vss}
T {wire load: 2 drains, 2 gates} 420 360 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 320 0 0 {name=Cw_n2 value=4f m=1}
C {devices/lab_pin.sym} 600 290 0 0 {name=l37 lab=n2}
C {devices/lab_pin.sym} 600 350 0 0 {name=l38 lab=vss}
T {wire load: 2 drains, 2 gates} 620 360 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 320 0 0 {name=Cw_n3 value=4f m=1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l39 lab=n3}
C {devices/lab_pin.sym} 800 350 0 0 {name=l40 lab=vss}
T {wire load: 2 drains, 2 gates} 820 360 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 320 0 0 {name=Cw_out value=2f m=1}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l42 lab=vss}
T {wire load: 2 drains; the 200 fF pin load is the testbench's} 1020 360 0 0 0.15 0.15 {}
