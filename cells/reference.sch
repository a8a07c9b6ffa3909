v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p3 lab=RANGE}
C {ipin.sym} 0 60 0 0 {name=p20 lab=EN}
C {iopin.sym} 0 80 0 0 {name=p4 lab=IB_TAIL}
C {iopin.sym} 0 100 0 0 {name=p5 lab=IB_SHIFT}
C {iopin.sym} 0 120 0 0 {name=p6 lab=IB_FOLD}
C {iopin.sym} 0 140 0 0 {name=p7 lab=IB_CASP}
C {iopin.sym} 0 160 0 0 {name=p8 lab=IB_ABN}
C {iopin.sym} 0 180 0 0 {name=p9 lab=IB_ABP}
T {range inverter} 180 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MIP L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l0s lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l0g lab=RANGE}
C {lab_pin.sym} 220 330 0 1 {name=l0d lab=RANGEB}
C {lab_pin.sym} 220 300 0 1 {name=l0b lab=VDD}
T {first gate on the pin, l=8: little current at a mid level} 230 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=MIN L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l1d lab=RANGEB}
C {lab_pin.sym} 420 300 0 0 {name=l1g lab=RANGE}
C {lab_pin.sym} 460 330 0 1 {name=l1s lab=VSS}
C {lab_pin.sym} 460 300 0 1 {name=l1b lab=VSS}
T {first gate on the pin, l=8} 470 345 0 0 0.2 0.2 {}
T {core} 660 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 300 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l2s lab=VDD}
C {lab_pin.sym} 660 300 0 0 {name=l2g lab=G}
C {lab_pin.sym} 700 330 0 1 {name=l2d lab=G}
C {lab_pin.sym} 700 300 0 1 {name=l2b lab=VDD}
T {pmos unit, copied by every leg} 710 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 300 0 0 {name=MP2 L=4 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 270 0 1 {name=l3s lab=X}
C {lab_pin.sym} 900 300 0 0 {name=l3g lab=G}
C {lab_pin.sym} 940 330 0 1 {name=l3d lab=NG}
C {lab_pin.sym} 940 300 0 1 {name=l3b lab=X}
T {8 fingers: 8x unit, own well at x} 950 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 270 0 1 {name=l4d lab=NG}
C {lab_pin.sym} 1140 300 0 0 {name=l4g lab=NG}
C {lab_pin.sym} 1180 330 0 1 {name=l4s lab=VSS}
C {lab_pin.sym} 1180 300 0 1 {name=l4b lab=VSS}
T {nmos unit, copied by the sinks} 1190 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l5d lab=G}
C {lab_pin.sym} 1380 300 0 0 {name=l5g lab=NG}
C {lab_pin.sym} 1420 330 0 1 {name=l5s lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l5b lab=VSS}
T {unit: equal core legs} 1430 345 0 0 0.2 0.2 {}
T {triode pmos chain, gates at vss} 1620 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 300 0 0 {name=MR1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 270 0 1 {name=l6s lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l6g lab=VSS}
C {lab_pin.sym} 1660 330 0 1 {name=l6d lab=R1}
C {lab_pin.sym} 1660 300 0 1 {name=l6b lab=VDD}
T {1 of 10 in series: 20 nA} 1670 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 300 0 0 {name=MR2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l7s lab=R1}
C {lab_pin.sym} 1860 300 0 0 {name=l7g lab=VSS}
C {lab_pin.sym} 1900 330 0 1 {name=l7d lab=R2}
C {lab_pin.sym} 1900 300 0 1 {name=l7b lab=VDD}
T {2 of 10 in series} 1910 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MR3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l8s lab=R2}
C {lab_pin.sym} 180 500 0 0 {name=l8g lab=VSS}
C {lab_pin.sym} 220 530 0 1 {name=l8d lab=R3}
C {lab_pin.sym} 220 500 0 1 {name=l8b lab=VDD}
T {3 of 10 in series} 230 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 500 0 0 {name=MR4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l9s lab=R3}
C {lab_pin.sym} 420 500 0 0 {name=l9g lab=VSS}
C {lab_pin.sym} 460 530 0 1 {name=l9d lab=R4}
C {lab_pin.sym} 460 500 0 1 {name=l9b lab=VDD}
T {4 of 10 in series} 470 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 500 0 0 {name=MR5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l10s lab=R4}
C {lab_pin.sym} 660 500 0 0 {name=l10g lab=VSS}
C {lab_pin.sym} 700 530 0 1 {name=l10d lab=R5}
C {lab_pin.sym} 700 500 0 1 {name=l10b lab=VDD}
T {5 of 10 in series} 710 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 500 0 0 {name=MR6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l11s lab=R5}
C {lab_pin.sym} 900 500 0 0 {name=l11g lab=VSS}
C {lab_pin.sym} 940 530 0 1 {name=l11d lab=R6}
C {lab_pin.sym} 940 500 0 1 {name=l11b lab=VDD}
T {6 of 10 in series} 950 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=MR7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 470 0 1 {name=l12s lab=R6}
C {lab_pin.sym} 1140 500 0 0 {name=l12g lab=VSS}
C {lab_pin.sym} 1180 530 0 1 {name=l12d lab=R7}
C {lab_pin.sym} 1180 500 0 1 {name=l12b lab=VDD}
T {7 of 10 in series} 1190 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MR8 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l13s lab=R7}
C {lab_pin.sym} 1380 500 0 0 {name=l13g lab=VSS}
C {lab_pin.sym} 1420 530 0 1 {name=l13d lab=R8}
C {lab_pin.sym} 1420 500 0 1 {name=l13b lab=VDD}
T {8 of 10 in series} 1430 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 500 0 0 {name=MR9 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 470 0 1 {name=l14s lab=R8}
C {lab_pin.sym} 1620 500 0 0 {name=l14g lab=VSS}
C {lab_pin.sym} 1660 530 0 1 {name=l14d lab=R9}
C {lab_pin.sym} 1660 500 0 1 {name=l14b lab=VDD}
T {9 of 10 in series} 1670 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 500 0 0 {name=MR10 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 470 0 1 {name=l15s lab=R9}
C {lab_pin.sym} 1860 500 0 0 {name=l15g lab=VSS}
C {lab_pin.sym} 1900 530 0 1 {name=l15d lab=X}
C {lab_pin.sym} 1900 500 0 1 {name=l15b lab=VDD}
T {10 of 10 in series} 1910 545 0 0 0.2 0.2 {}
T {start-up} 180 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MSK L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l16s lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l16g lab=G}
C {lab_pin.sym} 220 730 0 1 {name=l16d lab=K}
C {lab_pin.sym} 220 700 0 1 {name=l16b lab=VDD}
T {unit: lifts k once the core runs} 230 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 700 0 0 {name=MSN L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l17d lab=K}
C {lab_pin.sym} 420 700 0 0 {name=l17g lab=NG}
C {lab_pin.sym} 460 730 0 1 {name=l17s lab=VSS}
C {lab_pin.sym} 460 700 0 1 {name=l17b lab=VSS}
T {weak sink, about 2 nA once running} 470 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 700 0 0 {name=MSW L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l18s lab=KS}
C {lab_pin.sym} 660 700 0 0 {name=l18g lab=K}
C {lab_pin.sym} 700 730 0 1 {name=l18d lab=NG}
C {lab_pin.sym} 700 700 0 1 {name=l18b lab=VDD}
T {kick into ng while k is low, long to limit it} 710 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 700 0 0 {name=CK model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l19a lab=K}
C {lab_pin.sym} 920 730 0 1 {name=l19b lab=VSS}
T {0.2 pF holds k low while vdd ramps} 950 745 0 0 0.2 0.2 {}
T {output legs} 1140 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 700 0 0 {name=MPL_SHIFT L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 670 0 1 {name=l20s lab=VDD}
C {lab_pin.sym} 1140 700 0 0 {name=l20g lab=G}
C {lab_pin.sym} 1180 730 0 1 {name=l20d lab=IB_SHIFT}
C {lab_pin.sym} 1180 700 0 1 {name=l20b lab=VDD}
T {1x leg, L=4 for output resistance} 1190 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MPL_FOLD L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l21s lab=VDD}
C {lab_pin.sym} 1380 700 0 0 {name=l21g lab=G}
C {lab_pin.sym} 1420 730 0 1 {name=l21d lab=IB_FOLD}
C {lab_pin.sym} 1420 700 0 1 {name=l21b lab=VDD}
T {1x leg, L=4 for output resistance} 1430 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 700 0 0 {name=MPL_CASP L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 670 0 1 {name=l22s lab=VDD}
C {lab_pin.sym} 1620 700 0 0 {name=l22g lab=G}
C {lab_pin.sym} 1660 730 0 1 {name=l22d lab=IB_CASP}
C {lab_pin.sym} 1660 700 0 1 {name=l22b lab=VDD}
T {1x leg, L=4 for output resistance} 1670 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 700 0 0 {name=MPL_ABN L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 670 0 1 {name=l23s lab=VDD}
C {lab_pin.sym} 1860 700 0 0 {name=l23g lab=G}
C {lab_pin.sym} 1900 730 0 1 {name=l23d lab=IB_ABN}
C {lab_pin.sym} 1900 700 0 1 {name=l23b lab=VDD}
T {1x leg, L=4 for output resistance} 1910 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MPH_SHIFT L=4 W=38 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l24s lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l24g lab=GH}
C {lab_pin.sym} 220 930 0 1 {name=l24d lab=IB_SHIFT}
C {lab_pin.sym} 220 900 0 1 {name=l24b lab=VDD}
T {19 fingers of the unit: 19x in high range} 230 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 900 0 0 {name=MPH_FOLD L=4 W=38 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 870 0 1 {name=l25s lab=VDD}
C {lab_pin.sym} 420 900 0 0 {name=l25g lab=GH}
C {lab_pin.sym} 460 930 0 1 {name=l25d lab=IB_FOLD}
C {lab_pin.sym} 460 900 0 1 {name=l25b lab=VDD}
T {19 fingers of the unit: 19x in high range} 470 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 900 0 0 {name=MPH_CASP L=4 W=38 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l26s lab=VDD}
C {lab_pin.sym} 660 900 0 0 {name=l26g lab=GH}
C {lab_pin.sym} 700 930 0 1 {name=l26d lab=IB_CASP}
C {lab_pin.sym} 700 900 0 1 {name=l26b lab=VDD}
T {19 fingers of the unit: 19x in high range} 710 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 900 0 0 {name=MPH_ABN L=4 W=38 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 870 0 1 {name=l27s lab=VDD}
C {lab_pin.sym} 900 900 0 0 {name=l27g lab=GH}
C {lab_pin.sym} 940 930 0 1 {name=l27d lab=IB_ABN}
C {lab_pin.sym} 940 900 0 1 {name=l27b lab=VDD}
T {19 fingers of the unit: 19x in high range} 950 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 900 0 0 {name=MNL_TAIL L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 870 0 1 {name=l28d lab=IB_TAIL}
C {lab_pin.sym} 1140 900 0 0 {name=l28g lab=NG}
C {lab_pin.sym} 1180 930 0 1 {name=l28s lab=VSS}
C {lab_pin.sym} 1180 900 0 1 {name=l28b lab=VSS}
T {1x sink, L=4 for output resistance} 1190 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MNL_ABP L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l29d lab=IB_ABP}
C {lab_pin.sym} 1380 900 0 0 {name=l29g lab=NG}
C {lab_pin.sym} 1420 930 0 1 {name=l29s lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l29b lab=VSS}
T {1x sink, L=4 for output resistance} 1430 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 900 0 0 {name=MNH_TAIL L=4 W=19 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 870 0 1 {name=l30d lab=IB_TAIL}
C {lab_pin.sym} 1620 900 0 0 {name=l30g lab=NGH}
C {lab_pin.sym} 1660 930 0 1 {name=l30s lab=VSS}
C {lab_pin.sym} 1660 900 0 1 {name=l30b lab=VSS}
T {19 fingers of the unit: 19x in high range} 1670 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 900 0 0 {name=MNH_ABP L=4 W=19 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 870 0 1 {name=l31d lab=IB_ABP}
C {lab_pin.sym} 1860 900 0 0 {name=l31g lab=NGH}
C {lab_pin.sym} 1900 930 0 1 {name=l31s lab=VSS}
C {lab_pin.sym} 1900 900 0 1 {name=l31b lab=VSS}
T {19 fingers of the unit: 19x in high range} 1910 945 0 0 0.2 0.2 {}
T {shaped range edge: ngh charges its cap, gh follows ngh} 180 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPF L=4 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l32s lab=VDD}
C {lab_pin.sym} 180 1100 0 0 {name=l32g lab=G}
C {lab_pin.sym} 220 1130 0 1 {name=l32d lab=FA}
C {lab_pin.sym} 220 1100 0 1 {name=l32b lab=VDD}
T {2 fingers: 2 units feed the ngh diode} 230 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1100 0 0 {name=MPFS L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1070 0 1 {name=l33s lab=FA}
C {lab_pin.sym} 420 1100 0 0 {name=l33g lab=RANGEB}
C {lab_pin.sym} 460 1130 0 1 {name=l33d lab=NGH}
C {lab_pin.sym} 460 1100 0 1 {name=l33b lab=VDD}
T {feed switch, on in high range} 470 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1100 0 0 {name=MND L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1070 0 1 {name=l34d lab=NGH}
C {lab_pin.sym} 660 1100 0 0 {name=l34g lab=NGH}
C {lab_pin.sym} 700 1130 0 1 {name=l34s lab=VSS}
C {lab_pin.sym} 700 1100 0 1 {name=l34b lab=VSS}
T {2 fingers: ngh diode at unit density} 710 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1100 0 0 {name=MNDN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1070 0 1 {name=l35d lab=DA}
C {lab_pin.sym} 900 1100 0 0 {name=l35g lab=NG}
C {lab_pin.sym} 940 1130 0 1 {name=l35s lab=VSS}
C {lab_pin.sym} 940 1100 0 1 {name=l35b lab=VSS}
T {1 unit: half the feed, sets the fall} 950 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1100 0 0 {name=MNDS L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1070 0 1 {name=l36d lab=NGH}
C {lab_pin.sym} 1140 1100 0 0 {name=l36g lab=RANGEB}
C {lab_pin.sym} 1180 1130 0 1 {name=l36s lab=DA}
C {lab_pin.sym} 1180 1100 0 1 {name=l36b lab=VSS}
T {pull-down switch, on in low range} 1190 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1100 0 0 {name=CN model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 1 {name=l37a lab=NGH}
C {lab_pin.sym} 1400 1130 0 1 {name=l37b lab=VSS}
T {2.5 pF: with the boosted feed, edges of 10 to 20 us} 1430 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1100 0 0 {name=MPZ L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1070 0 1 {name=l38s lab=VDD}
C {lab_pin.sym} 1620 1100 0 0 {name=l38g lab=G}
C {lab_pin.sym} 1660 1130 0 1 {name=l38d lab=ZA}
C {lab_pin.sym} 1660 1100 0 1 {name=l38b lab=VDD}
T {unit load of the boost detector} 1670 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1100 0 0 {name=MPZS L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 1 {name=l39s lab=ZA}
C {lab_pin.sym} 1860 1100 0 0 {name=l39g lab=RANGEB}
C {lab_pin.sym} 1900 1130 0 1 {name=l39d lab=Z}
C {lab_pin.sym} 1900 1100 0 1 {name=l39b lab=VDD}
T {detector switch, on in high range} 1910 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MNZ L=4 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l40d lab=Z}
C {lab_pin.sym} 180 1300 0 0 {name=l40g lab=NGH}
C {lab_pin.sym} 220 1330 0 1 {name=l40s lab=VSS}
C {lab_pin.sym} 220 1300 0 1 {name=l40b lab=VSS}
T {16 fingers: boost ends near 1/16 of full current} 230 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1300 0 0 {name=MNZR L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l41d lab=Z}
C {lab_pin.sym} 420 1300 0 0 {name=l41g lab=RANGEB}
C {lab_pin.sym} 460 1330 0 1 {name=l41s lab=VSS}
C {lab_pin.sym} 460 1300 0 1 {name=l41b lab=VSS}
T {holds the boost off in low range} 470 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1300 0 0 {name=MPB L=4 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l42s lab=VDD}
C {lab_pin.sym} 660 1300 0 0 {name=l42g lab=G}
C {lab_pin.sym} 700 1330 0 1 {name=l42d lab=BA}
C {lab_pin.sym} 700 1300 0 1 {name=l42b lab=VDD}
T {16 fingers: slews ngh, cuts the turn-on delay} 710 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1300 0 0 {name=MNBS L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1270 0 1 {name=l43d lab=BA}
C {lab_pin.sym} 900 1300 0 0 {name=l43g lab=Z}
C {lab_pin.sym} 940 1330 0 1 {name=l43s lab=NGH}
C {lab_pin.sym} 940 1300 0 1 {name=l43b lab=VSS}
T {boost switch} 950 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1300 0 0 {name=MNM L=4 W=19 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1270 0 1 {name=l44d lab=GH}
C {lab_pin.sym} 1140 1300 0 0 {name=l44g lab=NGH}
C {lab_pin.sym} 1180 1330 0 1 {name=l44s lab=VSS}
C {lab_pin.sym} 1180 1300 0 1 {name=l44b lab=VSS}
T {19 fingers: copies ngh into the gh diode} 1190 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MPD L=4 W=38 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l45s lab=VDD}
C {lab_pin.sym} 1380 1300 0 0 {name=l45g lab=GH}
C {lab_pin.sym} 1420 1330 0 1 {name=l45d lab=GH}
C {lab_pin.sym} 1420 1300 0 1 {name=l45b lab=VDD}
T {19 fingers: gh diode, 19 units wide for speed} 1430 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1300 0 0 {name=MPU L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1270 0 1 {name=l46s lab=VDD}
C {lab_pin.sym} 1620 1300 0 0 {name=l46g lab=G}
C {lab_pin.sym} 1660 1330 0 1 {name=l46d lab=UA}
C {lab_pin.sym} 1660 1300 0 1 {name=l46b lab=VDD}
T {weak, about 2.5 nA (an eighth of the unit): parks gh at vdd} 1670 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1300 0 0 {name=MPUS L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 1 {name=l47s lab=UA}
C {lab_pin.sym} 1860 1300 0 0 {name=l47g lab=RANGE}
C {lab_pin.sym} 1900 1330 0 1 {name=l47d lab=GH}
C {lab_pin.sym} 1900 1300 0 1 {name=l47b lab=VDD}
T {pull-up switch, on in low range} 1910 1345 0 0 0.2 0.2 {}
T {power-down} 180 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MENP L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=le1 lab=VDD}
C {lab_pin.sym} 180 1500 0 0 {name=le2 lab=EN}
C {lab_pin.sym} 220 1530 0 1 {name=le3 lab=ENB}
C {lab_pin.sym} 220 1500 0 1 {name=le4 lab=VDD}
T {first gate on the pin, l=8: little current at a mid level} 230 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1500 0 0 {name=MENN L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1470 0 1 {name=le5 lab=ENB}
C {lab_pin.sym} 420 1500 0 0 {name=le6 lab=EN}
C {lab_pin.sym} 460 1530 0 1 {name=le7 lab=VSS}
C {lab_pin.sym} 460 1500 0 1 {name=le8 lab=VSS}
T {first gate on the pin, l=8} 470 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1500 0 0 {name=MEN2P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1470 0 1 {name=le9 lab=VDD}
C {lab_pin.sym} 660 1500 0 0 {name=le10 lab=ENB}
C {lab_pin.sym} 700 1530 0 1 {name=le11 lab=ENI}
C {lab_pin.sym} 700 1500 0 1 {name=le12 lab=VDD}
T {l=0.5 for leakage at ff_hot} 710 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1500 0 0 {name=MEN2N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1470 0 1 {name=le13 lab=ENI}
C {lab_pin.sym} 900 1500 0 0 {name=le14 lab=ENB}
C {lab_pin.sym} 940 1530 0 1 {name=le15 lab=VSS}
C {lab_pin.sym} 940 1500 0 1 {name=le16 lab=VSS}
T {l=0.5 for leakage at ff_hot} 950 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1500 0 0 {name=MSWE L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1470 0 1 {name=le17 lab=VDD}
C {lab_pin.sym} 1140 1500 0 0 {name=le18 lab=ENB}
C {lab_pin.sym} 1180 1530 0 1 {name=le19 lab=KS}
C {lab_pin.sym} 1180 1500 0 1 {name=le20 lab=VDD}
T {opens the kick while disabled} 1190 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MHK L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=le21 lab=K}
C {lab_pin.sym} 1380 1500 0 0 {name=le22 lab=ENB}
C {lab_pin.sym} 1420 1530 0 1 {name=le23 lab=VSS}
C {lab_pin.sym} 1420 1500 0 1 {name=le24 lab=VSS}
T {discharges k: the kick fires on wake} 1430 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1500 0 0 {name=MHG L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1470 0 1 {name=le25 lab=VDD}
C {lab_pin.sym} 1620 1500 0 0 {name=le26 lab=ENI}
C {lab_pin.sym} 1660 1530 0 1 {name=le27 lab=G}
C {lab_pin.sym} 1660 1500 0 1 {name=le28 lab=VDD}
T {holds g at vdd, l=1 for leakage} 1670 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1500 0 0 {name=MHNG L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1470 0 1 {name=le29 lab=NG}
C {lab_pin.sym} 1860 1500 0 0 {name=le30 lab=ENB}
C {lab_pin.sym} 1900 1530 0 1 {name=le31 lab=VSS}
C {lab_pin.sym} 1900 1500 0 1 {name=le32 lab=VSS}
T {holds ng at vss, l=1 for leakage} 1910 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MHGH L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=le33 lab=VDD}
C {lab_pin.sym} 180 1700 0 0 {name=le34 lab=ENI}
C {lab_pin.sym} 220 1730 0 1 {name=le35 lab=GH}
C {lab_pin.sym} 220 1700 0 1 {name=le36 lab=VDD}
T {holds gh at vdd} 230 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1700 0 0 {name=MHNGH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1670 0 1 {name=le37 lab=NGH}
C {lab_pin.sym} 420 1700 0 0 {name=le38 lab=ENB}
C {lab_pin.sym} 460 1730 0 1 {name=le39 lab=VSS}
C {lab_pin.sym} 460 1700 0 1 {name=le40 lab=VSS}
T {empties the 2.5 pf of ngh within 2 us} 470 1745 0 0 0.2 0.2 {}
