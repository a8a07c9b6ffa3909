v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=FOLDP}
C {ipin.sym} -400 60 0 0 {name=p4 lab=FOLDN}
C {ipin.sym} -400 80 0 0 {name=p5 lab=IB_FOLD}
C {ipin.sym} -400 100 0 0 {name=p6 lab=IB_CASP}
C {ipin.sym} -400 120 0 0 {name=p7 lab=IB_ABN}
C {ipin.sym} -400 140 0 0 {name=p8 lab=IB_ABP}
C {ipin.sym} -400 160 0 0 {name=p9 lab=RANGE}
C {ipin.sym} -400 180 0 0 {name=p20 lab=EN}
C {opin.sym} -400 200 0 0 {name=p10 lab=GP}
C {opin.sym} -400 220 0 0 {name=p11 lab=GN}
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
T {class-ab bias inputs} 220 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MABP L=4 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=IB_ABP}
C {lab_pin.sym} 260 30 0 1 {name=l11 lab=IB_ABP}
C {lab_pin.sym} 260 0 0 1 {name=l12 lab=VDD}
T {receiving diode, l=4, wide for low vsg} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MABN L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l13 lab=IB_ABN}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=IB_ABN}
C {lab_pin.sym} 260 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l16 lab=VSS}
T {receiving diode, l=4, wide for low vdsat} 220 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MSS L=4 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l18 lab=IB_ABP}
C {lab_pin.sym} 500 30 0 1 {name=l19 lab=VBN}
C {lab_pin.sym} 500 0 0 1 {name=l20 lab=VDD}
T {1 i_b into the nmos stack} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MSK L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 460 200 0 0 {name=l22 lab=IB_ABN}
C {lab_pin.sym} 500 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l24 lab=VSS}
T {1 i_b out of the pmos stack} 460 250 0 0 0.2 0.2 {}
T {pmos stack} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MRP1 L=0.5 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l26 lab=PM}
C {lab_pin.sym} 740 30 0 1 {name=l27 lab=PM}
C {lab_pin.sym} 740 0 0 1 {name=l28 lab=VDD}
T {one output pmos finger} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MRP19 L=0.5 W=10.45 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l30 lab=PM19}
C {lab_pin.sym} 980 30 0 1 {name=l31 lab=PM}
C {lab_pin.sym} 980 0 0 1 {name=l32 lab=VDD}
T {19 fingers: high-range part} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSWP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=PM}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=JOINB}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=PM19}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=VDD}
T {switch, pm near vdd-0.7} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPKP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l37 lab=PARK_HIGH}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=RANGEI}
C {lab_pin.sym} 1460 30 0 1 {name=l39 lab=PM19}
C {lab_pin.sym} 1460 0 0 1 {name=l40 lab=VDD}
T {parks the 19 part at vdd} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MRPF L=0.25 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l41 lab=PM}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 740 230 0 1 {name=l43 lab=VBP}
C {lab_pin.sym} 740 200 0 1 {name=l44 lab=PM}
T {copy of mfpo, own well} 700 250 0 0 0.2 0.2 {}
T {nmos stack} 940 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MRNF L=0.5 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l45 lab=VBN}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 980 230 0 1 {name=l47 lab=NM}
C {lab_pin.sym} 980 200 0 1 {name=l48 lab=VSS}
T {copy of mfno} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MRN1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l49 lab=NM}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=NM}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l52 lab=VSS}
T {one output nmos finger} 1180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MRN19 L=1 W=9.5 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l53 lab=NM}
C {lab_pin.sym} 1420 200 0 0 {name=l54 lab=NM19}
C {lab_pin.sym} 1460 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1460 200 0 1 {name=l56 lab=VSS}
T {19 fingers: high-range part} 1420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MSWN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l57 lab=NM}
C {lab_pin.sym} 1660 200 0 0 {name=l58 lab=JOIN}
C {lab_pin.sym} 1700 230 0 1 {name=l59 lab=NM19}
C {lab_pin.sym} 1700 200 0 1 {name=l60 lab=VSS}
T {switch, nm near 0.5} 1660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MPKN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l61 lab=NM19}
C {lab_pin.sym} 1900 200 0 0 {name=l62 lab=RANGEB}
C {lab_pin.sym} 1940 230 0 1 {name=l63 lab=PARK_LOW}
C {lab_pin.sym} 1940 200 0 1 {name=l64 lab=VSS}
T {parks the 19 part at vss} 1900 250 0 0 0.2 0.2 {}
T {cascode bias} 1660 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MCPD L=2 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l66 lab=VCP}
C {lab_pin.sym} 1700 30 0 1 {name=l67 lab=VCP}
C {lab_pin.sym} 1700 0 0 1 {name=l68 lab=VDD}
T {narrow, long diode: at least 0.15 v of mirror vsd} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCD L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=IB_CASP}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=IB_CASP}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=VSS}
T {receiving diode, narrow: sets the folding nodes} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=MCM L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l73 lab=VCP}
C {lab_pin.sym} 220 600 0 0 {name=l74 lab=IB_CASP}
C {lab_pin.sym} 260 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 260 600 0 1 {name=l76 lab=VSS}
T {copy of the diode: 1 i_b} 220 650 0 0 0.2 0.2 {}
T {pmos mirror} 1900 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MM1 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l78 lab=X}
C {lab_pin.sym} 1940 30 0 1 {name=l79 lab=PA}
C {lab_pin.sym} 1940 0 0 1 {name=l80 lab=VDD}
T {64 um2 for matching, w/l=16 for low vsg} 1900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MM2 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2140 0 0 0 {name=l82 lab=X}
C {lab_pin.sym} 2180 30 0 1 {name=l83 lab=PB}
C {lab_pin.sym} 2180 0 0 1 {name=l84 lab=VDD}
T {matches mm1} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=MK1 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l85 lab=PA}
C {lab_pin.sym} 1420 400 0 0 {name=l86 lab=VCP}
C {lab_pin.sym} 1460 430 0 1 {name=l87 lab=X}
C {lab_pin.sym} 1460 400 0 1 {name=l88 lab=VDD}
T {cascode, narrow fingers for low vsg} 1420 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MK2 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l89 lab=PB}
C {lab_pin.sym} 1660 400 0 0 {name=l90 lab=VCP}
C {lab_pin.sym} 1700 430 0 1 {name=l91 lab=GP}
C {lab_pin.sym} 1700 400 0 1 {name=l92 lab=VDD}
T {matches mk1} 1660 450 0 0 0.2 0.2 {}
T {floating class-ab sources} 460 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=MFPD L=0.25 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l93 lab=X}
C {lab_pin.sym} 460 400 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 500 430 0 1 {name=l95 lab=NB}
C {lab_pin.sym} 500 400 0 1 {name=l96 lab=X}
T {matches mfpo, diode branch} 460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MFND L=0.5 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l97 lab=X}
C {lab_pin.sym} 700 400 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 740 430 0 1 {name=l99 lab=NB}
C {lab_pin.sym} 740 400 0 1 {name=l100 lab=VSS}
T {matches mfno, diode branch} 700 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MFPO L=0.25 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l101 lab=GP}
C {lab_pin.sym} 940 400 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 980 430 0 1 {name=l103 lab=GN}
C {lab_pin.sym} 980 400 0 1 {name=l104 lab=GP}
T {floating pmos, own well, l=0.25: low vsg for the loop headroom} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MFNO L=0.5 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l105 lab=GP}
C {lab_pin.sym} 1180 400 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 1220 430 0 1 {name=l107 lab=GN}
C {lab_pin.sym} 1220 400 0 1 {name=l108 lab=VSS}
T {floating nmos: weak inversion} 1180 450 0 0 0.2 0.2 {}
T {folding sinks and cascodes} 460 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MCCP L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l109 lab=GN}
C {lab_pin.sym} 460 600 0 0 {name=l110 lab=IB_CASP}
C {lab_pin.sym} 500 630 0 1 {name=l111 lab=FOLDP}
C {lab_pin.sym} 500 600 0 1 {name=l112 lab=VSS}
T {cascode, wide: low folding node} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MCCN L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l113 lab=NB}
C {lab_pin.sym} 700 600 0 0 {name=l114 lab=IB_CASP}
C {lab_pin.sym} 740 630 0 1 {name=l115 lab=FOLDN}
C {lab_pin.sym} 740 600 0 1 {name=l116 lab=VSS}
T {matches mccp} 700 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MFD L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l117 lab=IB_FOLD}
C {lab_pin.sym} 940 600 0 0 {name=l118 lab=IB_FOLD}
C {lab_pin.sym} 980 630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l120 lab=VSS}
T {receiving diode, one sink finger} 940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MFSP L=8 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l121 lab=FOLDP}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=IB_FOLD}
C {lab_pin.sym} 1220 630 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l124 lab=VSS}
T {4 fingers: 4 i_b, 96 um2 for matching and flicker} 1180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MFSN L=8 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l125 lab=FOLDN}
C {lab_pin.sym} 1420 600 0 0 {name=l126 lab=IB_FOLD}
C {lab_pin.sym} 1460 630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1460 600 0 1 {name=l128 lab=VSS}
T {matches mfsp} 1420 650 0 0 0.2 0.2 {}
T {range join delay} 0 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MDC1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l130 lab=RANGEB}
C {lab_pin.sym} 20 930 0 1 {name=l131 lab=DC1}
C {lab_pin.sym} 20 900 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MDC2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l133 lab=DC1}
C {lab_pin.sym} 180 900 0 0 {name=l134 lab=RANGEB}
C {lab_pin.sym} 220 930 0 1 {name=l135 lab=DC2}
C {lab_pin.sym} 220 900 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MDC3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l137 lab=DC2}
C {lab_pin.sym} 380 900 0 0 {name=l138 lab=RANGEB}
C {lab_pin.sym} 420 930 0 1 {name=l139 lab=DC3}
C {lab_pin.sym} 420 900 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MDC4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l141 lab=DC3}
C {lab_pin.sym} 580 900 0 0 {name=l142 lab=RANGEB}
C {lab_pin.sym} 620 930 0 1 {name=l143 lab=DC4}
C {lab_pin.sym} 620 900 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MDC5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l145 lab=DC4}
C {lab_pin.sym} 780 900 0 0 {name=l146 lab=RANGEB}
C {lab_pin.sym} 820 930 0 1 {name=l147 lab=DC5}
C {lab_pin.sym} 820 900 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MDC6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l149 lab=DC5}
C {lab_pin.sym} 980 900 0 0 {name=l150 lab=RANGEB}
C {lab_pin.sym} 1020 930 0 1 {name=l151 lab=DC6}
C {lab_pin.sym} 1020 900 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MDC7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l153 lab=DC6}
C {lab_pin.sym} 1180 900 0 0 {name=l154 lab=RANGEB}
C {lab_pin.sym} 1220 930 0 1 {name=l155 lab=DC7}
C {lab_pin.sym} 1220 900 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MDC8 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l157 lab=DC7}
C {lab_pin.sym} 1380 900 0 0 {name=l158 lab=RANGEB}
C {lab_pin.sym} 1420 930 0 1 {name=l159 lab=DC8}
C {lab_pin.sym} 1420 900 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MDC9 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l161 lab=DC8}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=RANGEB}
C {lab_pin.sym} 20 1130 0 1 {name=l163 lab=DC9}
C {lab_pin.sym} 20 1100 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MDC10 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l165 lab=DC9}
C {lab_pin.sym} 180 1100 0 0 {name=l166 lab=RANGEB}
C {lab_pin.sym} 220 1130 0 1 {name=l167 lab=DC10}
C {lab_pin.sym} 220 1100 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MDC11 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l169 lab=DC10}
C {lab_pin.sym} 380 1100 0 0 {name=l170 lab=RANGEB}
C {lab_pin.sym} 420 1130 0 1 {name=l171 lab=DC11}
C {lab_pin.sym} 420 1100 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MDC12 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l173 lab=DC11}
C {lab_pin.sym} 580 1100 0 0 {name=l174 lab=RANGEB}
C {lab_pin.sym} 620 1130 0 1 {name=l175 lab=DC12}
C {lab_pin.sym} 620 1100 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MDC13 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l177 lab=DC12}
C {lab_pin.sym} 780 1100 0 0 {name=l178 lab=RANGEB}
C {lab_pin.sym} 820 1130 0 1 {name=l179 lab=DC13}
C {lab_pin.sym} 820 1100 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MDC14 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l181 lab=DC13}
C {lab_pin.sym} 980 1100 0 0 {name=l182 lab=RANGEB}
C {lab_pin.sym} 1020 1130 0 1 {name=l183 lab=DC14}
C {lab_pin.sym} 1020 1100 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MDC15 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l185 lab=DC14}
C {lab_pin.sym} 1180 1100 0 0 {name=l186 lab=RANGEB}
C {lab_pin.sym} 1220 1130 0 1 {name=l187 lab=DC15}
C {lab_pin.sym} 1220 1100 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MDC16 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l189 lab=DC15}
C {lab_pin.sym} 1380 1100 0 0 {name=l190 lab=RANGEB}
C {lab_pin.sym} 1420 1130 0 1 {name=l191 lab=SLOW}
C {lab_pin.sym} 1420 1100 0 1 {name=l192 lab=VDD}
T {16 in series, l=20: weak pull-up, joins the stack copies a few us after the output} 0 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MDD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l193 lab=SLOW}
C {lab_pin.sym} -20 1400 0 0 {name=l194 lab=RANGEB}
C {lab_pin.sym} 20 1430 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l196 lab=VSS}
T {fast release on range low} -40 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1400 0 0 {name=CDL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l197 lab=SLOW}
C {lab_pin.sym} 220 1430 0 1 {name=l198 lab=VSS}
T {22x22 mim, 1 pf: sets the delay with the 1.4 pf of gate in the chain} 180 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MDI1P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 380 1400 0 0 {name=l200 lab=SLOW}
C {lab_pin.sym} 420 1430 0 1 {name=l201 lab=SHARPB}
C {lab_pin.sym} 420 1400 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MDI1N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l203 lab=SHARPB}
C {lab_pin.sym} 580 1400 0 0 {name=l204 lab=SLOW}
C {lab_pin.sym} 620 1430 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MDI2P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l208 lab=SHARPB}
C {lab_pin.sym} 820 1430 0 1 {name=l209 lab=SHARP}
C {lab_pin.sym} 820 1400 0 1 {name=l210 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MDI2N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l211 lab=SHARP}
C {lab_pin.sym} 980 1400 0 0 {name=l212 lab=SHARPB}
C {lab_pin.sym} 1020 1430 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l214 lab=VSS}
T {l=0.5: threshold of the delay} 360 1460 0 0 0.2 0.2 {}
T {sharpens the join edge, l=0.5 for leakage} 760 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1650 0 0 {name=MDI3P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1620 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 380 1650 0 0 {name=l216 lab=SHARP}
C {lab_pin.sym} 420 1680 0 1 {name=l217 lab=JOINB}
C {lab_pin.sym} 420 1650 0 1 {name=l218 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1650 0 0 {name=MDI3N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=l219 lab=JOINB}
C {lab_pin.sym} 580 1650 0 0 {name=l220 lab=SHARP}
C {lab_pin.sym} 620 1680 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 620 1650 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1650 0 0 {name=MDI4P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1620 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 780 1650 0 0 {name=l224 lab=JOINB}
C {lab_pin.sym} 820 1680 0 1 {name=l225 lab=JOIN}
C {lab_pin.sym} 820 1650 0 1 {name=l226 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1650 0 0 {name=MDI4N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1620 0 1 {name=l227 lab=JOIN}
C {lab_pin.sym} 980 1650 0 0 {name=l228 lab=JOINB}
C {lab_pin.sym} 1020 1680 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1020 1650 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1650 0 0 {name=MDI5P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1620 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1180 1650 0 0 {name=l232 lab=JOIN}
C {lab_pin.sym} 1220 1680 0 1 {name=l233 lab=PARK}
C {lab_pin.sym} 1220 1650 0 1 {name=l234 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1650 0 0 {name=MDI5N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1620 0 1 {name=l235 lab=PARK}
C {lab_pin.sym} 1380 1650 0 0 {name=l236 lab=JOIN}
C {lab_pin.sym} 1420 1680 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1420 1650 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1650 0 0 {name=MDI6P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1620 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1580 1650 0 0 {name=l240 lab=PARK}
C {lab_pin.sym} 1620 1680 0 1 {name=l241 lab=PARKB}
C {lab_pin.sym} 1620 1650 0 1 {name=l242 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1650 0 0 {name=MDI6N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1620 0 1 {name=l243 lab=PARKB}
C {lab_pin.sym} 1780 1650 0 0 {name=l244 lab=PARK}
C {lab_pin.sym} 1820 1680 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1820 1650 0 1 {name=l246 lab=VSS}
T {two more stages: both gates switch within a ns; l=0.5 in all four for leakage at ff_hot} 360 1710 0 0 0.2 0.2 {}
T {parks only once the gates are open} 1160 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPKPS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l248 lab=PARKB}
C {lab_pin.sym} 2420 30 0 1 {name=l249 lab=PARK_HIGH}
C {lab_pin.sym} 2420 0 0 1 {name=l250 lab=VDD}
T {off until the join has opened} 2380 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=MPKNS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l251 lab=PARK_LOW}
C {lab_pin.sym} 2140 200 0 0 {name=l252 lab=PARK}
C {lab_pin.sym} 2180 230 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 2180 200 0 1 {name=l254 lab=VSS}
T {off until the join has opened} 2140 280 0 0 0.2 0.2 {}
T {effective range: range and en} -20 2220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MNAP1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=le1 lab=VDD}
C {lab_pin.sym} -20 2300 0 0 {name=le2 lab=RANGE}
C {lab_pin.sym} 20 2330 0 1 {name=le3 lab=RN}
C {lab_pin.sym} 20 2300 0 1 {name=le4 lab=VDD}
T {first gate on the pin, l=8: little current at a mid level} 30 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2300 0 0 {name=MNAP2 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2270 0 1 {name=le5 lab=VDD}
C {lab_pin.sym} 220 2300 0 0 {name=le6 lab=EN}
C {lab_pin.sym} 260 2330 0 1 {name=le7 lab=RN}
C {lab_pin.sym} 260 2300 0 1 {name=le8 lab=VDD}
T {first gate on the pin, l=8} 270 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2300 0 0 {name=MNAN1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2270 0 1 {name=le9 lab=RN}
C {lab_pin.sym} 460 2300 0 0 {name=le10 lab=RANGE}
C {lab_pin.sym} 500 2330 0 1 {name=le11 lab=RNS}
C {lab_pin.sym} 500 2300 0 1 {name=le12 lab=VSS}
T {first gate on the pin, l=8} 510 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2300 0 0 {name=MNAN2 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2270 0 1 {name=le13 lab=RNS}
C {lab_pin.sym} 700 2300 0 0 {name=le14 lab=EN}
C {lab_pin.sym} 740 2330 0 1 {name=le15 lab=VSS}
C {lab_pin.sym} 740 2300 0 1 {name=le16 lab=VSS}
T {first gate on the pin, l=8} 750 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2300 0 0 {name=MINV2P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2270 0 1 {name=le17 lab=VDD}
C {lab_pin.sym} 940 2300 0 0 {name=le18 lab=RANGEI}
C {lab_pin.sym} 980 2330 0 1 {name=le19 lab=RANGEB}
C {lab_pin.sym} 980 2300 0 1 {name=le20 lab=VDD}
T {drives the delay chain, l=0.5 for leakage} 990 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2300 0 0 {name=MINV2N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 1 {name=le21 lab=RANGEB}
C {lab_pin.sym} 1180 2300 0 0 {name=le22 lab=RANGEI}
C {lab_pin.sym} 1220 2330 0 1 {name=le23 lab=VSS}
C {lab_pin.sym} 1220 2300 0 1 {name=le24 lab=VSS}
T {l=0.5 for leakage} 1230 2345 0 0 0.2 0.2 {}
T {power-down hold of the class-ab bias gates} -20 2420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=MENP L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=le25 lab=VDD}
C {lab_pin.sym} -20 2500 0 0 {name=le26 lab=EN}
C {lab_pin.sym} 20 2530 0 1 {name=le27 lab=ENB}
C {lab_pin.sym} 20 2500 0 1 {name=le28 lab=VDD}
T {first gate on the pin, l=8: little current at a mid level} 30 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2500 0 0 {name=MENN L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2470 0 1 {name=le29 lab=ENB}
C {lab_pin.sym} 220 2500 0 0 {name=le30 lab=EN}
C {lab_pin.sym} 260 2530 0 1 {name=le31 lab=VSS}
C {lab_pin.sym} 260 2500 0 1 {name=le32 lab=VSS}
T {first gate on the pin, l=8} 270 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2500 0 0 {name=MEN2P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2470 0 1 {name=le33 lab=VDD}
C {lab_pin.sym} 460 2500 0 0 {name=le34 lab=ENB}
C {lab_pin.sym} 500 2530 0 1 {name=le35 lab=ENI}
C {lab_pin.sym} 500 2500 0 1 {name=le36 lab=VDD}
T {l=0.5 for leakage} 510 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2500 0 0 {name=MEN2N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2470 0 1 {name=le37 lab=ENI}
C {lab_pin.sym} 700 2500 0 0 {name=le38 lab=ENB}
C {lab_pin.sym} 740 2530 0 1 {name=le39 lab=VSS}
C {lab_pin.sym} 740 2500 0 1 {name=le40 lab=VSS}
T {l=0.5 for leakage} 750 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2500 0 0 {name=MHVP L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2470 0 1 {name=le41 lab=VDD}
C {lab_pin.sym} 940 2500 0 0 {name=le42 lab=ENI}
C {lab_pin.sym} 980 2530 0 1 {name=le43 lab=VBP}
C {lab_pin.sym} 980 2500 0 1 {name=le44 lab=VDD}
T {holds vbp at vdd: mfpo off between the parked gp and gn} 990 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2500 0 0 {name=MHVN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 1 {name=le45 lab=VBN}
C {lab_pin.sym} 1180 2500 0 0 {name=le46 lab=ENB}
C {lab_pin.sym} 1220 2530 0 1 {name=le47 lab=VSS}
C {lab_pin.sym} 1220 2500 0 1 {name=le48 lab=VSS}
T {holds vbn at vss: mfno off likewise} 1230 2545 0 0 0.2 0.2 {}
