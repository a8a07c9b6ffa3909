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
C {ipin.sym} -400 100 0 0 {name=p20 lab=EN}
C {opin.sym} -400 120 0 0 {name=p6 lab=OUT}
T {range inverter} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RANGEI}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {static logic, l=0.5 for leakage at ff_hot} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MINVN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=RANGEI}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=RN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {static logic, l=0.5 for leakage at ff_hot} -20 250 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 700 0 0 0 {name=l18 lab=JOIN}
C {lab_pin.sym} 740 30 0 1 {name=l19 lab=GP19}
C {lab_pin.sym} 740 0 0 1 {name=l20 lab=VSS}
T {transmission gate, wide: low r into the gate load} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MTPP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l21 lab=GP}
C {lab_pin.sym} 940 0 0 0 {name=l22 lab=JOINB}
C {lab_pin.sym} 980 30 0 1 {name=l23 lab=GP19}
C {lab_pin.sym} 980 0 0 1 {name=l24 lab=VDD}
T {transmission gate, gp up to vdd-0.3} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPKG L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=PARK_HIGH}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=RANGEI}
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
C {lab_pin.sym} 700 200 0 0 {name=l38 lab=JOIN}
C {lab_pin.sym} 740 230 0 1 {name=l39 lab=GN19}
C {lab_pin.sym} 740 200 0 1 {name=l40 lab=VSS}
T {transmission gate, wide: low r into the gate load} 700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MTNP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l41 lab=GN}
C {lab_pin.sym} 940 200 0 0 {name=l42 lab=JOINB}
C {lab_pin.sym} 980 230 0 1 {name=l43 lab=GN19}
C {lab_pin.sym} 980 200 0 1 {name=l44 lab=VDD}
T {transmission gate, gn up to vdd-0.6} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MPKN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=GN19}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=RANGEB}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=PARK_LOW}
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
T {range join delay} 0 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MDC1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l54 lab=RANGEB}
C {lab_pin.sym} 20 730 0 1 {name=l55 lab=DC1}
C {lab_pin.sym} 20 700 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MDC2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l57 lab=DC1}
C {lab_pin.sym} 180 700 0 0 {name=l58 lab=RANGEB}
C {lab_pin.sym} 220 730 0 1 {name=l59 lab=DC2}
C {lab_pin.sym} 220 700 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MDC3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l61 lab=DC2}
C {lab_pin.sym} 380 700 0 0 {name=l62 lab=RANGEB}
C {lab_pin.sym} 420 730 0 1 {name=l63 lab=DC3}
C {lab_pin.sym} 420 700 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MDC4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l65 lab=DC3}
C {lab_pin.sym} 580 700 0 0 {name=l66 lab=RANGEB}
C {lab_pin.sym} 620 730 0 1 {name=l67 lab=DC4}
C {lab_pin.sym} 620 700 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MDC5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l69 lab=DC4}
C {lab_pin.sym} 780 700 0 0 {name=l70 lab=RANGEB}
C {lab_pin.sym} 820 730 0 1 {name=l71 lab=DC5}
C {lab_pin.sym} 820 700 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MDC6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l73 lab=DC5}
C {lab_pin.sym} 980 700 0 0 {name=l74 lab=RANGEB}
C {lab_pin.sym} 1020 730 0 1 {name=l75 lab=DC6}
C {lab_pin.sym} 1020 700 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MDC7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l77 lab=DC6}
C {lab_pin.sym} 1180 700 0 0 {name=l78 lab=RANGEB}
C {lab_pin.sym} 1220 730 0 1 {name=l79 lab=DC7}
C {lab_pin.sym} 1220 700 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MDC8 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l81 lab=DC7}
C {lab_pin.sym} 1380 700 0 0 {name=l82 lab=RANGEB}
C {lab_pin.sym} 1420 730 0 1 {name=l83 lab=DC8}
C {lab_pin.sym} 1420 700 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MDC9 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l85 lab=DC8}
C {lab_pin.sym} -20 900 0 0 {name=l86 lab=RANGEB}
C {lab_pin.sym} 20 930 0 1 {name=l87 lab=DC9}
C {lab_pin.sym} 20 900 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MDC10 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l89 lab=DC9}
C {lab_pin.sym} 180 900 0 0 {name=l90 lab=RANGEB}
C {lab_pin.sym} 220 930 0 1 {name=l91 lab=DC10}
C {lab_pin.sym} 220 900 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MDC11 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l93 lab=DC10}
C {lab_pin.sym} 380 900 0 0 {name=l94 lab=RANGEB}
C {lab_pin.sym} 420 930 0 1 {name=l95 lab=DC11}
C {lab_pin.sym} 420 900 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MDC12 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l97 lab=DC11}
C {lab_pin.sym} 580 900 0 0 {name=l98 lab=RANGEB}
C {lab_pin.sym} 620 930 0 1 {name=l99 lab=DC12}
C {lab_pin.sym} 620 900 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MDC13 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l101 lab=DC12}
C {lab_pin.sym} 780 900 0 0 {name=l102 lab=RANGEB}
C {lab_pin.sym} 820 930 0 1 {name=l103 lab=DC13}
C {lab_pin.sym} 820 900 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MDC14 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l105 lab=DC13}
C {lab_pin.sym} 980 900 0 0 {name=l106 lab=RANGEB}
C {lab_pin.sym} 1020 930 0 1 {name=l107 lab=DC14}
C {lab_pin.sym} 1020 900 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MDC15 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l109 lab=DC14}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=RANGEB}
C {lab_pin.sym} 1220 930 0 1 {name=l111 lab=DC15}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MDC16 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l113 lab=DC15}
C {lab_pin.sym} 1380 900 0 0 {name=l114 lab=RANGEB}
C {lab_pin.sym} 1420 930 0 1 {name=l115 lab=SLOW}
C {lab_pin.sym} 1420 900 0 1 {name=l116 lab=VDD}
T {16 in series, l=20: weak pull-up, joins the 19 parts about 24 us after range rises} 0 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MDD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l117 lab=SLOW}
C {lab_pin.sym} -20 1200 0 0 {name=l118 lab=RANGEB}
C {lab_pin.sym} 20 1230 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l120 lab=VSS}
T {fast release on range low} -40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1200 0 0 {name=CDL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l121 lab=SLOW}
C {lab_pin.sym} 220 1230 0 1 {name=l122 lab=VSS}
T {20x20 mim, 0.8 pf: sets the delay with the 1.4 pf of gate in the chain} 180 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MDI1P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l124 lab=SLOW}
C {lab_pin.sym} 420 1230 0 1 {name=l125 lab=SHARPB}
C {lab_pin.sym} 420 1200 0 1 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MDI1N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l127 lab=SHARPB}
C {lab_pin.sym} 580 1200 0 0 {name=l128 lab=SLOW}
C {lab_pin.sym} 620 1230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MDI2P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l132 lab=SHARPB}
C {lab_pin.sym} 820 1230 0 1 {name=l133 lab=SHARP}
C {lab_pin.sym} 820 1200 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MDI2N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l135 lab=SHARP}
C {lab_pin.sym} 980 1200 0 0 {name=l136 lab=SHARPB}
C {lab_pin.sym} 1020 1230 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l138 lab=VSS}
T {l=0.5: threshold of the delay} 360 1260 0 0 0.2 0.2 {}
T {sharpens the join edge, l=0.5 for leakage} 760 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1450 0 0 {name=MDI3P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 380 1450 0 0 {name=l140 lab=SHARP}
C {lab_pin.sym} 420 1480 0 1 {name=l141 lab=JOINB}
C {lab_pin.sym} 420 1450 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1450 0 0 {name=MDI3N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l143 lab=JOINB}
C {lab_pin.sym} 580 1450 0 0 {name=l144 lab=SHARP}
C {lab_pin.sym} 620 1480 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 620 1450 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1450 0 0 {name=MDI4P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 780 1450 0 0 {name=l148 lab=JOINB}
C {lab_pin.sym} 820 1480 0 1 {name=l149 lab=JOIN}
C {lab_pin.sym} 820 1450 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1450 0 0 {name=MDI4N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1420 0 1 {name=l151 lab=JOIN}
C {lab_pin.sym} 980 1450 0 0 {name=l152 lab=JOINB}
C {lab_pin.sym} 1020 1480 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1020 1450 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1450 0 0 {name=MDI5P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1420 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1180 1450 0 0 {name=l156 lab=JOIN}
C {lab_pin.sym} 1220 1480 0 1 {name=l157 lab=PARK}
C {lab_pin.sym} 1220 1450 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1450 0 0 {name=MDI5N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l159 lab=PARK}
C {lab_pin.sym} 1380 1450 0 0 {name=l160 lab=JOIN}
C {lab_pin.sym} 1420 1480 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1420 1450 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1450 0 0 {name=MDI6P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1420 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1580 1450 0 0 {name=l164 lab=PARK}
C {lab_pin.sym} 1620 1480 0 1 {name=l165 lab=PARKB}
C {lab_pin.sym} 1620 1450 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1450 0 0 {name=MDI6N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1420 0 1 {name=l167 lab=PARKB}
C {lab_pin.sym} 1780 1450 0 0 {name=l168 lab=PARK}
C {lab_pin.sym} 1820 1480 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1820 1450 0 1 {name=l170 lab=VSS}
T {two more stages: both gates switch within a ns; l=0.5 in all four for leakage at ff_hot} 360 1510 0 0 0.2 0.2 {}
T {parks only once the gates are open} 1160 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPKGS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l172 lab=PARKB}
C {lab_pin.sym} 1460 30 0 1 {name=l173 lab=PARK_HIGH}
C {lab_pin.sym} 1460 0 0 1 {name=l174 lab=VDD}
T {off until the join has opened} 1420 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MPKNS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l175 lab=PARK_LOW}
C {lab_pin.sym} 1420 200 0 0 {name=l176 lab=PARK}
C {lab_pin.sym} 1460 230 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1460 200 0 1 {name=l178 lab=VSS}
T {off until the join has opened} 1420 280 0 0 0.2 0.2 {}
T {effective range: range and en} -20 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MNAP1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=le1 lab=VDD}
C {lab_pin.sym} -20 1700 0 0 {name=le2 lab=RANGE}
C {lab_pin.sym} 20 1730 0 1 {name=le3 lab=RN}
C {lab_pin.sym} 20 1700 0 1 {name=le4 lab=VDD}
T {first gate on the pin, l=8: little current at a mid level} 30 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1700 0 0 {name=MNAP2 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1670 0 1 {name=le5 lab=VDD}
C {lab_pin.sym} 220 1700 0 0 {name=le6 lab=EN}
C {lab_pin.sym} 260 1730 0 1 {name=le7 lab=RN}
C {lab_pin.sym} 260 1700 0 1 {name=le8 lab=VDD}
T {first gate on the pin, l=8} 270 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1700 0 0 {name=MNAN1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1670 0 1 {name=le9 lab=RN}
C {lab_pin.sym} 460 1700 0 0 {name=le10 lab=RANGE}
C {lab_pin.sym} 500 1730 0 1 {name=le11 lab=RNS}
C {lab_pin.sym} 500 1700 0 1 {name=le12 lab=VSS}
T {first gate on the pin, l=8} 510 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=MNAN2 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=le13 lab=RNS}
C {lab_pin.sym} 700 1700 0 0 {name=le14 lab=EN}
C {lab_pin.sym} 740 1730 0 1 {name=le15 lab=VSS}
C {lab_pin.sym} 740 1700 0 1 {name=le16 lab=VSS}
T {first gate on the pin, l=8} 750 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1700 0 0 {name=MINV2P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1670 0 1 {name=le17 lab=VDD}
C {lab_pin.sym} 940 1700 0 0 {name=le18 lab=RANGEI}
C {lab_pin.sym} 980 1730 0 1 {name=le19 lab=RANGEB}
C {lab_pin.sym} 980 1700 0 1 {name=le20 lab=VDD}
T {drives the delay chain, l=0.5 for leakage} 990 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MINV2N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=le21 lab=RANGEB}
C {lab_pin.sym} 1180 1700 0 0 {name=le22 lab=RANGEI}
C {lab_pin.sym} 1220 1730 0 1 {name=le23 lab=VSS}
C {lab_pin.sym} 1220 1700 0 1 {name=le24 lab=VSS}
T {l=0.5 for leakage} 1230 1745 0 0 0.2 0.2 {}
T {power-down park of gp and gn} -20 1820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MENP L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=le25 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=le26 lab=EN}
C {lab_pin.sym} 20 1930 0 1 {name=le27 lab=ENB}
C {lab_pin.sym} 20 1900 0 1 {name=le28 lab=VDD}
T {first gate on the pin, l=8} 30 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1900 0 0 {name=MENN L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1870 0 1 {name=le29 lab=ENB}
C {lab_pin.sym} 220 1900 0 0 {name=le30 lab=EN}
C {lab_pin.sym} 260 1930 0 1 {name=le31 lab=VSS}
C {lab_pin.sym} 260 1900 0 1 {name=le32 lab=VSS}
T {first gate on the pin, l=8} 270 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1900 0 0 {name=MEN2P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1870 0 1 {name=le33 lab=VDD}
C {lab_pin.sym} 460 1900 0 0 {name=le34 lab=ENB}
C {lab_pin.sym} 500 1930 0 1 {name=le35 lab=ENI}
C {lab_pin.sym} 500 1900 0 1 {name=le36 lab=VDD}
T {l=0.5 for leakage} 510 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1900 0 0 {name=MEN2N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1870 0 1 {name=le37 lab=ENI}
C {lab_pin.sym} 700 1900 0 0 {name=le38 lab=ENB}
C {lab_pin.sym} 740 1930 0 1 {name=le39 lab=VSS}
C {lab_pin.sym} 740 1900 0 1 {name=le40 lab=VSS}
T {l=0.5 for leakage} 750 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1900 0 0 {name=MPGP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1870 0 1 {name=le41 lab=VDD}
C {lab_pin.sym} 940 1900 0 0 {name=le42 lab=ENI}
C {lab_pin.sym} 980 1930 0 1 {name=le43 lab=GP}
C {lab_pin.sym} 980 1900 0 1 {name=le44 lab=VDD}
T {4/0.5: holds gp against 39 ua through cc on a fast out edge} 990 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MPGN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=le45 lab=GN}
C {lab_pin.sym} 1180 1900 0 0 {name=le46 lab=ENB}
C {lab_pin.sym} 1220 1930 0 1 {name=le47 lab=VSS}
C {lab_pin.sym} 1220 1900 0 1 {name=le48 lab=VSS}
T {2/0.5: holds gn likewise} 1230 1945 0 0 0.2 0.2 {}
