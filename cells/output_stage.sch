v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=GP}
C {ipin.sym} -400 60 0 0 {name=p4 lab=GN}
C {ipin.sym} -400 80 0 0 {name=p5 lab=RANGE}
C {opin.sym} -400 100 0 0 {name=p6 lab=OUT}
T {range inverter} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RANGE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RANGEB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {static logic, minimum size} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=RANGEB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=RANGE}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {static logic, minimum size} -20 250 0 0 0.2 0.2 {}
T {output pmos} 220 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPO1 L=0.5 W=3.85 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 260 30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 260 0 0 1 {name=l12 lab=VDD}
T {7 fingers: 7x the stack copy} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPO19 L=0.5 W=73.15 nf=133 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=GP19}
C {lab_pin.sym} 500 30 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=VDD}
T {133 fingers: 19x mpo1, high range} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MTPN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 700 0 0 0 {name=l18 lab=RANGE}
C {lab_pin.sym} 740 30 0 1 {name=l19 lab=GP19}
C {lab_pin.sym} 740 0 0 1 {name=l20 lab=VSS}
T {transmission gate, wide: low r into the gate load} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MTPP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l21 lab=GP}
C {lab_pin.sym} 940 0 0 0 {name=l22 lab=RANGEB}
C {lab_pin.sym} 980 30 0 1 {name=l23 lab=GP19}
C {lab_pin.sym} 980 0 0 1 {name=l24 lab=VDD}
T {transmission gate, gp up to vdd-0.3} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPKG L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=RANGE}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=GP19}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
T {parks the 19 part at vdd} 1180 50 0 0 0.2 0.2 {}
T {output nmos} 220 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MNO1 L=1 W=3.5 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 220 200 0 0 {name=l30 lab=GN}
C {lab_pin.sym} 260 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l32 lab=VSS}
T {7 fingers: 7x the stack copy} 220 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MNO19 L=1 W=66.5 nf=133 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 460 200 0 0 {name=l34 lab=GN19}
C {lab_pin.sym} 500 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l36 lab=VSS}
T {133 fingers: 19x mno1, high range} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MTNN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l37 lab=GN}
C {lab_pin.sym} 700 200 0 0 {name=l38 lab=RANGE}
C {lab_pin.sym} 740 230 0 1 {name=l39 lab=GN19}
C {lab_pin.sym} 740 200 0 1 {name=l40 lab=VSS}
T {transmission gate, wide: low r into the gate load} 700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MTNP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l41 lab=GN}
C {lab_pin.sym} 940 200 0 0 {name=l42 lab=RANGEB}
C {lab_pin.sym} 980 230 0 1 {name=l43 lab=GN19}
C {lab_pin.sym} 980 200 0 1 {name=l44 lab=VDD}
T {transmission gate, gn up to vdd-0.6} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MPKN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=GN19}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=RANGEB}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
T {parks the 19 part at vss} 1180 250 0 0 0.2 0.2 {}
T {miller capacitors} 220 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=CCP model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 1 {name=l49 lab=GP}
C {lab_pin.sym} 240 430 0 1 {name=l50 lab=OUT}
T {2.5 pf, bottom plate on out} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=CCN model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l51 lab=GN}
C {lab_pin.sym} 480 430 0 1 {name=l52 lab=OUT}
T {2.5 pf, bottom plate on out} 500 390 0 0 0.2 0.2 {}
