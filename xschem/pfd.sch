v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector. Two resettable flip-flops with D = 1 (single-phase dynamic: MP1..MN4 per side)
and an AND-OR-invert reset: up rises on ref's rising edge, dn on fb's. When both are high, R0 and the reset driver D0 clear both flops.
en low (cp_en, low until ACQUIRE) holds both flops in reset, so the pumps keep their currents in their dummy nodes until then.
The reset loop (u1 or d1, R0, D0, x, y, u1) is the delay: it keeps both outputs high 150..300 ps each cycle at every corner,
so there is no dead zone; the loop's devices are sized for that width, not for speed (cpfilter bench: pfd_reset_min_ps, pfd_reset_max_ps).
Outputs: from the split point u7 (d7), upb (dnb) goes through I3 and I5, up (dn) through the pass gate and I4, two stages each;
a cross-coupled pair aligns each output with its complement for the current-steering pumps (skew within 20 ps: pfd_skew_ps).
The output drivers are strong because the pumps' net charge per cycle grows with slow edges at their switch gates.} 0 -570 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -240 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 0 -210 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} 0 -195 0 0 {name=p9 lab=en}
C {devices/opin.sym} 0 -180 0 0 {name=p3 lab=up}
C {devices/opin.sym} 0 -150 0 0 {name=p4 lab=upb}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 0 -90 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -30 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1u L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=au}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {precharges xu while ref is low} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MP2u L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=au}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 640 30 0 0 {name=l7 lab=xu}
C {devices/lab_pin.sym} 640 0 0 0 {name=l8 lab=vdd}
T {no precharge while reset pulls xu low} 680 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN1u L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 lab=xu}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=rst}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {reset pulls xu low: ends the pulse; fast, it is in the reset loop} 1100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=MP3u L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 lab=xu}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l15 lab=yu}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=vdd}
T {yu back high once xu is low (output off); in the reset loop} 1520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MN3u L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l17 lab=yu}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l19 lab=bu}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 lab=vss}
T {ref rising edge pulls yu low (output on)} 1940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MN4u L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l21 lab=bu}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 lab=xu}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l24 lab=vss}
T {in series with MN3u, on while xu is precharged} 2360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MPI1u L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 220 0 0 {name=l26 lab=yu}
C {devices/lab_pin.sym} 220 250 0 0 {name=l27 lab=u1}
C {devices/lab_pin.sym} 220 220 0 0 {name=l28 lab=vdd}
T {u1 = internal up: light load, it is in the reset loop} 260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=MNI1u L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 0 {name=l29 lab=u1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l30 lab=yu}
C {devices/lab_pin.sym} 640 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 640 220 0 0 {name=l32 lab=vss}
T {u1 = internal up: light load, it is in the reset loop} 680 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MPI2u L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l34 lab=u1}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l35 lab=u2}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l36 lab=vdd}
T {u2 = not u1, isolates the loop from the output stages} 1100 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 220 0 0 {name=MNI2u L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l37 lab=u2}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l38 lab=u1}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l40 lab=vss}
T {u2 = not u1, isolates the loop from the output stages} 1520 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=MPI6u L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l42 lab=u2}
C {devices/lab_pin.sym} 1900 250 0 0 {name=l43 lab=u6}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l44 lab=vdd}
T {output buffer chain, tapered: keeps the reset loop node u1 lightly loaded} 1940 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 220 0 0 {name=MNI6u L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l45 lab=u6}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l46 lab=u2}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l48 lab=vss}
T {output buffer chain, tapered: keeps the reset loop node u1 lightly loaded} 2360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=MPI7u L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 440 0 0 {name=l50 lab=u6}
C {devices/lab_pin.sym} 220 470 0 0 {name=l51 lab=u7}
C {devices/lab_pin.sym} 220 440 0 0 {name=l52 lab=vdd}
T {output buffer chain: u7 = u2, the split point} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=MNI7u L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=l53 lab=u7}
C {devices/lab_pin.sym} 600 440 0 0 {name=l54 lab=u6}
C {devices/lab_pin.sym} 640 470 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 640 440 0 0 {name=l56 lab=vss}
T {output buffer chain: u7 = u2, the split point} 680 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=MPI3u L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l58 lab=u7}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l59 lab=u3}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l60 lab=vdd}
T {u3 = u1 again, feeds the upb driver} 1100 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 440 0 0 {name=MNI3u L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 410 0 0 {name=l61 lab=u3}
C {devices/lab_pin.sym} 1440 440 0 0 {name=l62 lab=u7}
C {devices/lab_pin.sym} 1480 470 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l64 lab=vss}
T {u3 = u1 again, feeds the upb driver} 1520 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 440 0 0 {name=MNTu L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 410 0 0 {name=l65 lab=u4}
C {devices/lab_pin.sym} 1860 440 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1900 470 0 0 {name=l67 lab=u7}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l68 lab=vss}
T {u4: pass-gate copy of u7, as slow as I3u, feeds the up driver} 1940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 440 0 0 {name=MPTu L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 410 0 0 {name=l69 lab=u7}
C {devices/lab_pin.sym} 2280 440 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2320 470 0 0 {name=l71 lab=u4}
C {devices/lab_pin.sym} 2320 440 0 0 {name=l72 lab=vdd}
T {pmos half of the always-on pass gate} 2360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=MPI4u L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 180 660 0 0 {name=l74 lab=u4}
C {devices/lab_pin.sym} 220 690 0 0 {name=l75 lab=up}
C {devices/lab_pin.sym} 220 660 0 0 {name=l76 lab=vdd}
T {output up driver: the switch gates of the pumps} 260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 660 0 0 {name=MNI4u L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 0 {name=l77 lab=up}
C {devices/lab_pin.sym} 600 660 0 0 {name=l78 lab=u4}
C {devices/lab_pin.sym} 640 690 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 640 660 0 0 {name=l80 lab=vss}
T {output up driver: the switch gates of the pumps} 680 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=MPI5u L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l82 lab=u3}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l83 lab=upb}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l84 lab=vdd}
T {output upb driver, the same as I4u} 1100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=MNI5u L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 630 0 0 {name=l85 lab=upb}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l86 lab=u3}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l88 lab=vss}
T {output upb driver, the same as I4u} 1520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 660 0 0 {name=MPL1u L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1860 660 0 0 {name=l90 lab=up}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l91 lab=upb}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l92 lab=vdd}
T {weak cross-coupled pair: pulls the crossings of up and upb together} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 660 0 0 {name=MNL1u L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l93 lab=upb}
C {devices/lab_pin.sym} 2280 660 0 0 {name=l94 lab=up}
C {devices/lab_pin.sym} 2320 690 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2320 660 0 0 {name=l96 lab=vss}
T {weak cross-coupled pair: pulls the crossings of up and upb together} 2360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MPL2u L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 880 0 0 {name=l98 lab=upb}
C {devices/lab_pin.sym} 220 910 0 0 {name=l99 lab=up}
C {devices/lab_pin.sym} 220 880 0 0 {name=l100 lab=vdd}
T {other half of the cross-coupled pair} 260 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MNL2u L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 850 0 0 {name=l101 lab=up}
C {devices/lab_pin.sym} 600 880 0 0 {name=l102 lab=upb}
C {devices/lab_pin.sym} 640 910 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 640 880 0 0 {name=l104 lab=vss}
T {other half of the cross-coupled pair} 680 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MP1d L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l106 lab=fb}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l107 lab=ad}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l108 lab=vdd}
T {precharges xd while fb is low} 260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1100 0 0 {name=MP2d L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l109 lab=ad}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l110 lab=rst}
C {devices/lab_pin.sym} 640 1130 0 0 {name=l111 lab=xd}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l112 lab=vdd}
T {no precharge while reset pulls xd low} 680 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MN1d L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l113 lab=xd}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l114 lab=rst}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l116 lab=vss}
T {reset pulls xd low: ends the pulse; fast, it is in the reset loop} 1100 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1100 0 0 {name=MP3d L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1070 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1440 1100 0 0 {name=l118 lab=xd}
C {devices/lab_pin.sym} 1480 1130 0 0 {name=l119 lab=yd}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l120 lab=vdd}
T {yd back high once xd is low (output off); in the reset loop} 1520 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1100 0 0 {name=MN3d L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l121 lab=yd}
C {devices/lab_pin.sym} 1860 1100 0 0 {name=l122 lab=fb}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l123 lab=bd}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l124 lab=vss}
T {fb rising edge pulls yd low (output on)} 1940 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=MN4d L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1070 0 0 {name=l125 lab=bd}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l126 lab=xd}
C {devices/lab_pin.sym} 2320 1130 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l128 lab=vss}
T {in series with MN3d, on while xd is precharged} 2360 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=MPI1d L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1290 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l130 lab=yd}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l131 lab=d1}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l132 lab=vdd}
T {d1 = internal dn: light load, it is in the reset loop} 260 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1320 0 0 {name=MNI1d L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1290 0 0 {name=l133 lab=d1}
C {devices/lab_pin.sym} 600 1320 0 0 {name=l134 lab=yd}
C {devices/lab_pin.sym} 640 1350 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 640 1320 0 0 {name=l136 lab=vss}
T {d1 = internal dn: light load, it is in the reset loop} 680 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MPI2d L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l138 lab=d1}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l139 lab=d2}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l140 lab=vdd}
T {d2 = not d1, isolates the loop from the output stages} 1100 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1320 0 0 {name=MNI2d L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1290 0 0 {name=l141 lab=d2}
C {devices/lab_pin.sym} 1440 1320 0 0 {name=l142 lab=d1}
C {devices/lab_pin.sym} 1480 1350 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l144 lab=vss}
T {d2 = not d1, isolates the loop from the output stages} 1520 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1320 0 0 {name=MPI6d L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1290 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1860 1320 0 0 {name=l146 lab=d2}
C {devices/lab_pin.sym} 1900 1350 0 0 {name=l147 lab=d6}
C {devices/lab_pin.sym} 1900 1320 0 0 {name=l148 lab=vdd}
T {output buffer chain, tapered: keeps the reset loop node d1 lightly loaded} 1940 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1320 0 0 {name=MNI6d L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1290 0 0 {name=l149 lab=d6}
C {devices/lab_pin.sym} 2280 1320 0 0 {name=l150 lab=d2}
C {devices/lab_pin.sym} 2320 1350 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2320 1320 0 0 {name=l152 lab=vss}
T {output buffer chain, tapered: keeps the reset loop node d1 lightly loaded} 2360 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=MPI7d L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1510 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 180 1540 0 0 {name=l154 lab=d6}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l155 lab=d7}
C {devices/lab_pin.sym} 220 1540 0 0 {name=l156 lab=vdd}
T {output buffer chain: d7 = d2, the split point} 260 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1540 0 0 {name=MNI7d L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1510 0 0 {name=l157 lab=d7}
C {devices/lab_pin.sym} 600 1540 0 0 {name=l158 lab=d6}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 640 1540 0 0 {name=l160 lab=vss}
T {output buffer chain: d7 = d2, the split point} 680 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1540 0 0 {name=MPI3d L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1510 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l162 lab=d7}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l163 lab=d3}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l164 lab=vdd}
T {d3 = d1 again, feeds the dnb driver} 1100 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1540 0 0 {name=MNI3d L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1510 0 0 {name=l165 lab=d3}
C {devices/lab_pin.sym} 1440 1540 0 0 {name=l166 lab=d7}
C {devices/lab_pin.sym} 1480 1570 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=l168 lab=vss}
T {d3 = d1 again, feeds the dnb driver} 1520 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1540 0 0 {name=MNTd L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1510 0 0 {name=l169 lab=d4}
C {devices/lab_pin.sym} 1860 1540 0 0 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1900 1570 0 0 {name=l171 lab=d7}
C {devices/lab_pin.sym} 1900 1540 0 0 {name=l172 lab=vss}
T {d4: pass-gate copy of d7, as slow as I3d, feeds the dn driver} 1940 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1540 0 0 {name=MPTd L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1510 0 0 {name=l173 lab=d7}
C {devices/lab_pin.sym} 2280 1540 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2320 1570 0 0 {name=l175 lab=d4}
C {devices/lab_pin.sym} 2320 1540 0 0 {name=l176 lab=vdd}
T {pmos half of the always-on pass gate} 2360 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=MPI4d L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l178 lab=d4}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l179 lab=dn}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l180 lab=vdd}
T {output dn driver: the switch gates of the pumps} 260 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1760 0 0 {name=MNI4d L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1730 0 0 {name=l181 lab=dn}
C {devices/lab_pin.sym} 600 1760 0 0 {name=l182 lab=d4}
C {devices/lab_pin.sym} 640 1790 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 640 1760 0 0 {name=l184 lab=vss}
T {output dn driver: the switch gates of the pumps} 680 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=MPI5d L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l186 lab=d3}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l187 lab=dnb}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l188 lab=vdd}
T {output dnb driver, the same as I4d} 1100 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1760 0 0 {name=MNI5d L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1730 0 0 {name=l189 lab=dnb}
C {devices/lab_pin.sym} 1440 1760 0 0 {name=l190 lab=d3}
C {devices/lab_pin.sym} 1480 1790 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l192 lab=vss}
T {output dnb driver, the same as I4d} 1520 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1760 0 0 {name=MPL1d L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1860 1760 0 0 {name=l194 lab=dn}
C {devices/lab_pin.sym} 1900 1790 0 0 {name=l195 lab=dnb}
C {devices/lab_pin.sym} 1900 1760 0 0 {name=l196 lab=vdd}
T {weak cross-coupled pair: pulls the crossings of dn and dnb together} 1940 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1760 0 0 {name=MNL1d L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l197 lab=dnb}
C {devices/lab_pin.sym} 2280 1760 0 0 {name=l198 lab=dn}
C {devices/lab_pin.sym} 2320 1790 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2320 1760 0 0 {name=l200 lab=vss}
T {weak cross-coupled pair: pulls the crossings of dn and dnb together} 2360 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1980 0 0 {name=MPL2d L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1950 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 180 1980 0 0 {name=l202 lab=dnb}
C {devices/lab_pin.sym} 220 2010 0 0 {name=l203 lab=dn}
C {devices/lab_pin.sym} 220 1980 0 0 {name=l204 lab=vdd}
T {other half of the cross-coupled pair} 260 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1980 0 0 {name=MNL2d L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1950 0 0 {name=l205 lab=dn}
C {devices/lab_pin.sym} 600 1980 0 0 {name=l206 lab=dnb}
C {devices/lab_pin.sym} 640 2010 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 640 1980 0 0 {name=l208 lab=vss}
T {other half of the cross-coupled pair} 680 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=MPaR0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l209 lab=p_r0}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l210 lab=u1}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l211 lab=r0}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l212 lab=vdd}
T {both outputs high: start the reset} 260 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2200 0 0 {name=MPbR0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2170 0 0 {name=l213 lab=p_r0}
C {devices/lab_pin.sym} 600 2200 0 0 {name=l214 lab=d1}
C {devices/lab_pin.sym} 640 2230 0 0 {name=l215 lab=r0}
C {devices/lab_pin.sym} 640 2200 0 0 {name=l216 lab=vdd}
T {both outputs high: start the reset} 680 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2200 0 0 {name=MNaR0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2170 0 0 {name=l217 lab=r0}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l218 lab=u1}
C {devices/lab_pin.sym} 1060 2230 0 0 {name=l219 lab=n_r0}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l220 lab=vss}
T {both outputs high: start the reset} 1100 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2200 0 0 {name=MNbR0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2170 0 0 {name=l221 lab=n_r0}
C {devices/lab_pin.sym} 1440 2200 0 0 {name=l222 lab=d1}
C {devices/lab_pin.sym} 1480 2230 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l224 lab=vss}
T {both outputs high: start the reset} 1520 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2420 0 0 {name=MPD0 L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2390 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 180 2420 0 0 {name=l226 lab=r0}
C {devices/lab_pin.sym} 220 2450 0 0 {name=l227 lab=rst}
C {devices/lab_pin.sym} 220 2420 0 0 {name=l228 lab=vdd}
T {drives the four reset gates (1 of 1): sets the both-high width} 260 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2420 0 0 {name=MND0 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2390 0 0 {name=l229 lab=rst}
C {devices/lab_pin.sym} 600 2420 0 0 {name=l230 lab=r0}
C {devices/lab_pin.sym} 640 2450 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 640 2420 0 0 {name=l232 lab=vss}
T {drives the four reset gates (1 of 1): sets the both-high width} 680 2410 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 3060 0 0 {name=Cw_dn value=6f m=1}
C {devices/lab_pin.sym} 200 3030 0 0 {name=l233 lab=dn}
C {devices/lab_pin.sym} 200 3090 0 0 {name=l234 lab=vss}
T {wire load: 6 terminals} 220 3100 0 0 0.15 0.15 {}
C {devices/capa.sym} 620 3060 0 0 {name=Cw_dnb value=6f m=1}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l235 lab=dnb}
C {devices/lab_pin.sym} 620 3090 0 0 {name=l236 lab=vss}
T {wire load: 6 terminals} 640 3100 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 3060 0 0 {name=Cw_fb value=2f m=1}
C {devices/lab_pin.sym} 1040 3030 0 0 {name=l237 lab=fb}
C {devices/lab_pin.sym} 1040 3090 0 0 {name=l238 lab=vss}
T {wire load: 2 terminals} 1060 3100 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 3060 0 0 {name=Cw_ref value=2f m=1}
C {devices/lab_pin.sym} 1460 3030 0 0 {name=l239 lab=ref}
C {devices/lab_pin.sym} 1460 3090 0 0 {name=l240 lab=vss}
T {wire load: 2 terminals} 1480 3100 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 3060 0 0 {name=Cw_up value=6f m=1}
C {devices/lab_pin.sym} 1880 3030 0 0 {name=l241 lab=up}
C {devices/lab_pin.sym} 1880 3090 0 0 {name=l242 lab=vss}
T {wire load: 6 terminals} 1900 3100 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 3060 0 0 {name=Cw_upb value=6f m=1}
C {devices/lab_pin.sym} 2300 3030 0 0 {name=l243 lab=upb}
C {devices/lab_pin.sym} 2300 3090 0 0 {name=l244 lab=vss}
T {wire load: 6 terminals} 2320 3100 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 3280 0 0 {name=Cw_ad value=2f m=1}
C {devices/lab_pin.sym} 200 3250 0 0 {name=l245 lab=ad}
C {devices/lab_pin.sym} 200 3310 0 0 {name=l246 lab=vss}
T {wire load: 2 terminals} 220 3320 0 0 0.15 0.15 {}
C {devices/capa.sym} 620 3280 0 0 {name=Cw_au value=2f m=1}
C {devices/lab_pin.sym} 620 3250 0 0 {name=l247 lab=au}
C {devices/lab_pin.sym} 620 3310 0 0 {name=l248 lab=vss}
T {wire load: 2 terminals} 640 3320 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 3280 0 0 {name=Cw_bd value=2f m=1}
C {devices/lab_pin.sym} 1040 3250 0 0 {name=l249 lab=bd}
C {devices/lab_pin.sym} 1040 3310 0 0 {name=l250 lab=vss}
T {wire load: 2 terminals} 1060 3320 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 3280 0 0 {name=Cw_bu value=2f m=1}
C {devices/lab_pin.sym} 1460 3250 0 0 {name=l251 lab=bu}
C {devices/lab_pin.sym} 1460 3310 0 0 {name=l252 lab=vss}
T {wire load: 2 terminals} 1480 3320 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 3280 0 0 {name=Cw_d1 value=6f m=1}
C {devices/lab_pin.sym} 1880 3250 0 0 {name=l253 lab=d1}
C {devices/lab_pin.sym} 1880 3310 0 0 {name=l254 lab=vss}
T {wire load: 6 terminals} 1900 3320 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 3280 0 0 {name=Cw_d2 value=4f m=1}
C {devices/lab_pin.sym} 2300 3250 0 0 {name=l255 lab=d2}
C {devices/lab_pin.sym} 2300 3310 0 0 {name=l256 lab=vss}
T {wire load: 4 terminals} 2320 3320 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 3500 0 0 {name=Cw_d3 value=4f m=1}
C {devices/lab_pin.sym} 200 3470 0 0 {name=l257 lab=d3}
C {devices/lab_pin.sym} 200 3530 0 0 {name=l258 lab=vss}
T {wire load: 4 terminals} 220 3540 0 0 0.15 0.15 {}
C {devices/capa.sym} 620 3500 0 0 {name=Cw_d4 value=4f m=1}
C {devices/lab_pin.sym} 620 3470 0 0 {name=l259 lab=d4}
C {devices/lab_pin.sym} 620 3530 0 0 {name=l260 lab=vss}
T {wire load: 4 terminals} 640 3540 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 3500 0 0 {name=Cw_d6 value=4f m=1}
C {devices/lab_pin.sym} 1040 3470 0 0 {name=l261 lab=d6}
C {devices/lab_pin.sym} 1040 3530 0 0 {name=l262 lab=vss}
T {wire load: 4 terminals} 1060 3540 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 3500 0 0 {name=Cw_d7 value=6f m=1}
C {devices/lab_pin.sym} 1460 3470 0 0 {name=l263 lab=d7}
C {devices/lab_pin.sym} 1460 3530 0 0 {name=l264 lab=vss}
T {wire load: 6 terminals} 1480 3540 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 3500 0 0 {name=Cw_n_r0 value=2f m=1}
C {devices/lab_pin.sym} 1880 3470 0 0 {name=l265 lab=n_r0}
C {devices/lab_pin.sym} 1880 3530 0 0 {name=l266 lab=vss}
T {wire load: 2 terminals} 1900 3540 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 3500 0 0 {name=Cw_r0 value=5f m=1}
C {devices/lab_pin.sym} 2300 3470 0 0 {name=l267 lab=r0}
C {devices/lab_pin.sym} 2300 3530 0 0 {name=l268 lab=vss}
T {wire load: 5 terminals} 2320 3540 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 3720 0 0 {name=Cw_rst value=6f m=1}
C {devices/lab_pin.sym} 200 3690 0 0 {name=l269 lab=rst}
C {devices/lab_pin.sym} 200 3750 0 0 {name=l270 lab=vss}
T {wire load: 6 terminals} 220 3760 0 0 0.15 0.15 {}
C {devices/capa.sym} 620 3720 0 0 {name=Cw_u1 value=6f m=1}
C {devices/lab_pin.sym} 620 3690 0 0 {name=l271 lab=u1}
C {devices/lab_pin.sym} 620 3750 0 0 {name=l272 lab=vss}
T {wire load: 6 terminals} 640 3760 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 3720 0 0 {name=Cw_u2 value=4f m=1}
C {devices/lab_pin.sym} 1040 3690 0 0 {name=l273 lab=u2}
C {devices/lab_pin.sym} 1040 3750 0 0 {name=l274 lab=vss}
T {wire load: 4 terminals} 1060 3760 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 3720 0 0 {name=Cw_u3 value=4f m=1}
C {devices/lab_pin.sym} 1460 3690 0 0 {name=l275 lab=u3}
C {devices/lab_pin.sym} 1460 3750 0 0 {name=l276 lab=vss}
T {wire load: 4 terminals} 1480 3760 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 3720 0 0 {name=Cw_u4 value=4f m=1}
C {devices/lab_pin.sym} 1880 3690 0 0 {name=l277 lab=u4}
C {devices/lab_pin.sym} 1880 3750 0 0 {name=l278 lab=vss}
T {wire load: 4 terminals} 1900 3760 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 3720 0 0 {name=Cw_u6 value=4f m=1}
C {devices/lab_pin.sym} 2300 3690 0 0 {name=l279 lab=u6}
C {devices/lab_pin.sym} 2300 3750 0 0 {name=l280 lab=vss}
T {wire load: 4 terminals} 2320 3760 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 3940 0 0 {name=Cw_u7 value=6f m=1}
C {devices/lab_pin.sym} 200 3910 0 0 {name=l281 lab=u7}
C {devices/lab_pin.sym} 200 3970 0 0 {name=l282 lab=vss}
T {wire load: 6 terminals} 220 3980 0 0 0.15 0.15 {}
C {devices/capa.sym} 620 3940 0 0 {name=Cw_xd value=4f m=1}
C {devices/lab_pin.sym} 620 3910 0 0 {name=l283 lab=xd}
C {devices/lab_pin.sym} 620 3970 0 0 {name=l284 lab=vss}
T {wire load: 4 terminals} 640 3980 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 3940 0 0 {name=Cw_xu value=4f m=1}
C {devices/lab_pin.sym} 1040 3910 0 0 {name=l285 lab=xu}
C {devices/lab_pin.sym} 1040 3970 0 0 {name=l286 lab=vss}
T {wire load: 4 terminals} 1060 3980 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 3940 0 0 {name=Cw_yd value=4f m=1}
C {devices/lab_pin.sym} 1460 3910 0 0 {name=l287 lab=yd}
C {devices/lab_pin.sym} 1460 3970 0 0 {name=l288 lab=vss}
T {wire load: 4 terminals} 1480 3980 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 3940 0 0 {name=Cw_yu value=4f m=1}
C {devices/lab_pin.sym} 1880 3910 0 0 {name=l289 lab=yu}
C {devices/lab_pin.sym} 1880 3970 0 0 {name=l290 lab=vss}
T {wire load: 4 terminals} 1900 3980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2420 0 0 {name=MPER0 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2390 0 0 {name=l3001 lab=vdd}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l3002 lab=enb}
C {devices/lab_pin.sym} 1060 2450 0 0 {name=l3003 lab=p_r0}
C {devices/lab_pin.sym} 1060 2420 0 0 {name=l3004 lab=vdd}
T {enable's series pmos over the R0 pair; twice their width, so the reset's end moves little} 1100 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2420 0 0 {name=MNER0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2390 0 0 {name=l3005 lab=r0}
C {devices/lab_pin.sym} 1440 2420 0 0 {name=l3006 lab=enb}
C {devices/lab_pin.sym} 1480 2450 0 0 {name=l3007 lab=vss}
C {devices/lab_pin.sym} 1480 2420 0 0 {name=l3008 lab=vss}
T {en low: r0 low, rst high, both flops held in reset; minimum, static, so it loads r0 little and the reset width stays} 1520 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2420 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2390 0 0 {name=l3009 lab=vdd}
C {devices/lab_pin.sym} 1860 2420 0 0 {name=l3010 lab=en}
C {devices/lab_pin.sym} 1900 2450 0 0 {name=l3011 lab=enb}
C {devices/lab_pin.sym} 1900 2420 0 0 {name=l3012 lab=vdd}
T {enb = not en; minimum, static} 1940 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2420 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2390 0 0 {name=l3013 lab=enb}
C {devices/lab_pin.sym} 2280 2420 0 0 {name=l3014 lab=en}
C {devices/lab_pin.sym} 2320 2450 0 0 {name=l3015 lab=vss}
C {devices/lab_pin.sym} 2320 2420 0 0 {name=l3016 lab=vss}
T {enb = not en; minimum, static} 2360 2410 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 4600 0 0 {name=Cw_en value=3f m=1}
C {devices/lab_pin.sym} 1040 4570 0 0 {name=l3017 lab=en}
C {devices/lab_pin.sym} 1040 4630 0 0 {name=l3018 lab=vss}
T {wire load: 3 terminals} 1060 4640 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 4600 0 0 {name=Cw_enb value=5f m=1}
C {devices/lab_pin.sym} 1460 4570 0 0 {name=l3019 lab=enb}
C {devices/lab_pin.sym} 1460 4630 0 0 {name=l3020 lab=vss}
T {wire load: 5 terminals} 1480 4640 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 4600 0 0 {name=Cw_p_r0 value=3f m=1}
C {devices/lab_pin.sym} 1880 4570 0 0 {name=l3021 lab=p_r0}
C {devices/lab_pin.sym} 1880 4630 0 0 {name=l3022 lab=vss}
T {wire load: 3 terminals} 1900 4640 0 0 0.15 0.15 {}
