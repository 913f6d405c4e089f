v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2: true single-phase clock flip-flop fed back on itself, toggling on each
rising edge of the VCO clock ck. Stages 2 and 3 use lvt nmos for speed at the slow corner.
q2 = the stage-3 output inverted (clock of quad_div2); q2b = q2 inverted, for balance.} 0 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=ck}
C {devices/opin.sym} 0 -70 0 0 {name=p2 lab=q2}
C {devices/opin.sym} 0 -40 0 0 {name=p3 lab=q2b}
C {devices/iopin.sym} 0 -10 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=qi}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=x1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {stage 1 pmos pair: sets a while ck is low; 1.5 um for the 2.2 GHz target} 260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vdd}
T {stage 1 clocked pmos, same width as its pair} 760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=qi}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {stage 1 nmos: only pulls a low while ck is high, small} 1260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 lab=vdd}
T {stage 2 precharge pmos: b high in half a period} 1760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 lab=x2}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 lab=vss}
T {stage 2 evaluate, lvt: fast discharge of b at the slow corner} 2260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 lab=x2}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 lab=vss}
T {stage 2 clocked nmos, lvt, same width as its pair} 2760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 220 230 0 0 {name=l27 lab=qi}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
T {stage 3 pmos: output rise, sized to match the two-nmos fall} 260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M8 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l29 lab=qi}
C {devices/lab_pin.sym} 680 200 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 720 230 0 0 {name=l31 lab=x3}
C {devices/lab_pin.sym} 720 200 0 0 {name=l32 lab=vss}
T {stage 3 clocked nmos, lvt; 0.7 um sets the q2 rise and fall delays equal (ck2 duty 50%)} 760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M9 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l33 lab=x3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l36 lab=vss}
T {stage 3 nmos, lvt, same as its pair} 1260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l38 lab=qi}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l39 lab=q2}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l40 lab=vdd}
T {output inverter: drives quad_div2's clock input (two gates)} 1760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l41 lab=q2}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l42 lab=qi}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l44 lab=vss}
T {output inverter: drives quad_div2's clock input (two gates)} 2260 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l46 lab=q2}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l47 lab=q2b}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l48 lab=vdd}
T {complement output, minimum: balances q2's load} 2760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l49 lab=q2b}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 lab=q2}
C {devices/lab_pin.sym} 220 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l52 lab=vss}
T {complement output, minimum: balances q2's load} 260 390 0 0 0.15 0.15 {}
